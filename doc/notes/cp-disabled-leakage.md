# Charge pump: disabled output leaked through the DN sink

## What failed

With en low, nbias pulled to ground and a DN switch left on, the cp bench on the schematic at
tt gave leak_na 10.8. An exploratory DC run of the 40u/4u sink alone at Vgs 0 gave 11 nA at tt
and 146 nA at ss (125 C), which would move an 87 pF filter by 1.7 mV/us.

## Cause

In this process the long devices have the lower threshold (the halo implants raise it in short
ones), so the L 4u sink chosen for output resistance leaks more at Vgs 0 than a short device
of the same W/L: 10.8 nA at L 4u against 1.9 nA at L 0.5u, both at W/L 10.

## Fix

The main and replica sinks sit on NMOS switches driven by en (24u and 6u, L 0.13u, 5 mV at
160 uA). Disabled, the two off devices in series leak far less. The cp bench on the schematic
gives leak_na 0.39 at tt, 0.54 at ff and 27 at ss (125 C), where the 160u UP source alone
leaks about 10 nA.

The series switches were later removed, when the enable moved from the bias to the switch
drives (see the note on the enable transient). A disabled pump now idles into the dummy branch,
which holds its current sources at vcp, so its output switches see almost no voltage. The cp
bench on the schematic gives leak_na 0.021 at tt, 1.3 at ss and 0.044 at ff.
