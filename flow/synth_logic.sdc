# CLOCKS
# div and mon are timed at the fastest the oscillator runs while calibration
# tries its top bands, 4.04 GHz (band 31 at ss). The shortest divider cycle is
# then 28 oscillator cycles (N = 30 with the modulator at -2), 6.93 ns, and
# mon runs at 126 MHz.
create_clock -name ref -period 8.0 [get_ports ref_clk]
create_clock -name ref_late -period 8.0 -waveform {1.2 5.2} [get_ports ref_late]
create_clock -name div -period 6.9 [get_ports div]
create_clock -name div_late -period 6.9 [get_ports div_late]
create_clock -name mon -period 7.9 [get_ports mon]

# HOLD MARGIN
set_clock_uncertainty -hold 0.1 [all_clocks]

# CROSSINGS
# The clocks are left related, because this STA reports no path under a
# set_max_delay between asynchronous groups and has no -datapath_only. Each
# crossing instead has a max delay without the clock latencies, and no hold
# check. Single bits get one period of their launch clock. The Gray count and
# the ratio bus get 2 ns, which holds every bit's skew well inside a period,
# because this STA has no set_bus_skew. A pattern that matches nothing stops
# the read, so that a renamed register cannot leave its crossing unbounded.
source $::env(CROSSINGS_TCL)
foreach crossing $crossings {
  lassign $crossing name launch kind endpoints bound
  foreach pattern $endpoints {
    if {[llength [get_$kind $pattern]] == 0} {
      error "crossing $name: no $kind match $pattern"
    }
  }
  set captures [get_$kind $endpoints]
  set_max_delay $bound -ignore_clock_latency -from [get_clocks $launch] -to $captures
  set_false_path -hold -from [get_clocks $launch] -to $captures
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set bus_inputs [get_ports {addr[*] wdata[*] write}]
set_input_delay -clock ref -max 2.0 $bus_inputs
set_input_delay -clock ref -min 0.0 $bus_inputs

set ref_outputs [get_ports {rdata[*] band[*] icode[*] bias_en cp_en force_en sel[*] lock fault fault_code[*] mon_flag}]
set_output_delay -clock ref -max 2.0 $ref_outputs
set_output_delay -clock ref -min 0.0 $ref_outputs

# The swallow counter loads p and s at its terminal count, a whole divider
# period after the falling edge of div that launches them.
set_output_delay -clock div -clock_fall -max 2.0 [get_ports {p[*] s[*]}]
set_output_delay -clock div -clock_fall -min 0.0 [get_ports {p[*] s[*]}]

# The detector's pulses and the reset arrive at any time. up and dn go
# straight into the sample flops of ref_late and div_late, and rst_n only
# asserts the resets, whose release passes the per-domain synchronisers.
set_false_path -from [get_ports {up dn rst_n}]
