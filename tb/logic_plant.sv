// Behavioural loop around the logic: reference, oscillator with its band table, dividers, detector, pump and filter.
`timescale 1ns / 1ps

module logic_plant (
    input  logic [4:0] band,
    input  logic [4:0] icode,
    input  logic       cp_en,
    input  logic       force_en,
    input  logic [1:0] sel,
    input  logic [3:0] p,
    input  logic [1:0] s,
    output logic       ref_clk,
    output logic       ref_late,
    output logic       div,
    output logic       div_late,
    output logic       mon,
    output logic       up,
    output logic       dn
);

  // LOOP CONSTANTS
  localparam real REF_HALF = 4.0;         // ns
  localparam real LATE = 1.2;             // ns, the detector's delay chains
  localparam real OVERLAP = 0.3;          // ns, detector reset overlap
  localparam real UNIT = 10e-6;           // A per pump code
  localparam real R1 = 16e3;
  localparam real C1 = 87e-12;
  // vpreset through the filter settles from a 0.6 V step to 5 mV in 12 us.
  localparam real PRESET_TAU = 2500.0;    // ns
  localparam real BAND_TAU = 15.0;        // ns, varactor bias after a band change

  // BAND TABLE
  real vdd;
  real f_mid[32];     // MHz at 0.5 VDD
  real kvco[32];      // MHz/V at 0.5 VDD
  real bend[32];      // MHz/V^2
  real cubic[32];     // MHz/V^3
  real shift;         // MHz added to every band
  real tuning_scale;  // scales every band's tuning about its f_mid
  real pump_scale;    // scales the pump current

  // STATE
  logic ref_run, mon_run;
  real phase;         // oscillator cycles
  real t_last;        // ns
  real f_now;         // GHz
  real vc;            // V on C1
  real band_offset;   // MHz left from the last band change
  real t_band;
  real div_next, div_rise, mon_next;
  real ratio;
  logic [4:0] band_now;
  int bad_ratios;     // divider periods outside 24 to 35, replaced by 29

  task automatic load_table(input string path);
    integer file, index, got;
    real row_vdd, row_mid, row_kvco, row_bend, row_cubic;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open band table %s", path);
    got = $fgets(line, file);
    got = $fgets(line, file);
    for (index = 0; index < 32; index++) begin
      integer band_index;
      got = $fscanf(file, "%d,%f,%f,%f,%f,%f\n", band_index, row_vdd, row_mid, row_kvco, row_bend, row_cubic);
      if (got != 6 || band_index != index) $fatal(1, "band table %s: row %0d unreadable", path, index);
      f_mid[index] = row_mid;
      kvco[index] = row_kvco;
      bend[index] = row_bend;
      cubic[index] = row_cubic;
      vdd = row_vdd;
    end
    $fclose(file);
  endtask

  function automatic real curve(input integer index, input real v);
    real x;
    x = v - vdd / 2;
    return f_mid[index] + shift + tuning_scale * x * (kvco[index] + x * (bend[index] + x * cubic[index]));
  endfunction

  function automatic real slope(input integer index, input real v);
    real x;
    x = v - vdd / 2;
    return tuning_scale * (kvco[index] + x * (2 * bend[index] + x * 3 * cubic[index]));
  endfunction

  function automatic real pump_current();
    if (!cp_en) return 0.0;
    return pump_scale * UNIT * icode * ((up ? 1.0 : 0.0) - (dn ? 1.0 : 0.0));
  endfunction

  function automatic real tap();
    return vdd * (0.4 + 0.1 * sel);
  endfunction

  // The proportional step across R1 moves the frequency by the local slope,
  // so the bend of the curve acts on vc alone.
  function automatic real frequency();
    real f;
    f = curve(band_now, vc) + slope(band_now, vc) * pump_current() * R1
        + band_offset * $exp(-($realtime - t_band) / BAND_TAU);
    return f / 1000.0;
  endfunction

  // Brings phase and vc up to now with the frequency and current that held
  // since the last event, then takes the present inputs.
  task automatic advance();
    real dt;
    dt = $realtime - t_last;
    if (dt > 0) begin
      phase = phase + f_now * dt;
      if (force_en) vc = tap() + (vc - tap()) * $exp(-dt / PRESET_TAU);
      vc = vc + pump_current() * dt * 1e-9 / C1;
      if (vc < 0) vc = 0;
      if (vc > vdd) vc = vdd;
      t_last = $realtime;
    end
    if (band != band_now) begin
      band_offset = f_now * 1000.0 - curve(band, vc) - slope(band, vc) * pump_current() * R1;
      t_band = $realtime;
      band_now = band;
    end
    f_now = frequency();
  endtask

  initial begin
    vdd = 1.2;
    shift = 0;
    tuning_scale = 1;
    pump_scale = 1;
    for (int index = 0; index < 32; index++) begin
      f_mid[index] = 3300.0 + 22.0 * index;
      kvco[index] = 100.0;
      bend[index] = 0.0;
      cubic[index] = 0.0;
    end
    ref_run = 1'b1;
    mon_run = 1'b1;
    bad_ratios = 0;
    phase = 0;
    t_last = 0;
    vc = 0;
    band_offset = 0;
    t_band = 0;
    band_now = 5'd16;
    f_now = 3.6;
    ratio = 29;
    div_next = 29;
    div_rise = 0;
    mon_next = 16;
    {ref_clk, ref_late, div, div_late, mon, up, dn} = '0;
  end

  // INPUTS FROM THE LOGIC
  always @(band or icode or cp_en or force_en or sel) advance();

  // REFERENCE
  initial begin
    #1;
    forever begin
      #(REF_HALF);
      if (ref_run) begin
        ref_clk = 1'b1;
        advance();
        up = 1'b1;
        advance();
      end
      #(REF_HALF);
      ref_clk = 1'b0;
    end
  end

  always @(posedge ref_clk) ref_late <= #(LATE) 1'b1;
  always @(negedge ref_clk) ref_late <= #(LATE) 1'b0;

  // DETECTOR RESET
  always @(posedge up or posedge dn)
    if (up && dn) begin
      #(OVERLAP);
      advance();
      up = 1'b0;
      dn = 1'b0;
      advance();
    end

  // DIVIDER
  // A period of 4P + S oscillator cycles is loaded at the rising edge; the
  // modulator steps at the falling edge half a period later.
  initial begin
    forever begin
      advance();
      while (div_next - phase > 1e-3 * f_now) begin
        #((div_next - phase) / f_now > 1e-3 ? (div_next - phase) / f_now : 1e-3);
        advance();
      end
      if (!div) begin
        div = 1'b1;
        dn = 1'b1;
        advance();
        ratio = 4 * p + 32'(s);
        if (ratio < 24 || ratio > 35) begin
          bad_ratios++;
          $display("divider period of %0d cycles at %0t ns (p %0d s %0d)", ratio, $time, p, s);
          ratio = 29;
        end
        div_rise = div_next;
        div_next = div_rise + ratio / 2;
      end else begin
        div = 1'b0;
        div_next = div_rise + ratio;
      end
    end
  end

  always @(posedge div) div_late <= #(LATE) 1'b1;
  always @(negedge div) div_late <= #(LATE) 1'b0;

  // MONITOR DIVIDER
  initial begin
    forever begin
      advance();
      while (mon_next - phase > 1e-3 * f_now) begin
        #((mon_next - phase) / f_now > 1e-3 ? (mon_next - phase) / f_now : 1e-3);
        advance();
      end
      if (mon_run) mon = ~mon;
      mon_next = mon_next + 16;
    end
  end

endmodule
