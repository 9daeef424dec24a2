import numpy as np

# The model and the transistors are compared on their detector error after the
# same phase step. Both are first averaged over blocks of BLOCK reference
# cycles, because the modulator moves every divider edge by up to 2.5
# oscillator periods and an averaged model need not follow that pattern cycle
# by cycle. Eight cycles (64 ns) is short beside the loop's time constant of
# about 90 ns, so the step response itself passes.
SPAN = 1.5e-6   # s after the step
BLOCK = 8       # reference cycles


def block_means(errors, count, block=BLOCK):
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 1 or errors.size < count:
        raise ValueError(f"{count} time errors are needed, got {errors.size}")
    if not np.all(np.isfinite(errors[:count])):
        raise ValueError("a time error is not finite")
    blocks = count // block
    return errors[:blocks * block].reshape(blocks, block).mean(axis=1)


def step_error_pct(model, transistors, period, span=SPAN, block=BLOCK):
    """rms of the model's error less the transistors', over the rms of the transistors', in %.

    model and transistors hold the detector time error of each reference
    cycle, the first one being the cycle of the step.
    """
    if period <= 0 or span < block * period:
        raise ValueError("the span must hold at least one block of positive periods")
    count = int(round(span / period))
    reference = block_means(transistors, count, block)
    difference = block_means(model, count, block) - reference
    scale = np.sqrt(np.mean(reference**2))
    if scale == 0:
        raise ValueError("the transistors' response is zero")
    return float(100 * np.sqrt(np.mean(difference**2)) / scale)
