# CLOCK-DOMAIN CROSSINGS
# One crossing a line: name, launch clock, kind of endpoint (pins or ports),
# endpoints, bound in ns. The SDC bounds each one, and corner_slack.tcl
# reports each one's slack, so both read this list.
set crossings {
  {ratio_request      ref      pins  {registers.request_meta*/D}                                 8.0}
  {ratio_bus          ref      pins  {registers.n_div*/D registers.k_div*/D registers.dither_div*/D} 2.0}
  {ratio_acknowledge  div      pins  {registers.acknowledge_meta*/D}                             6.9}
  {gray_count         mon      pins  {frequency_monitor.gray_meta*/D}                            2.0}
  {reference_toggle   ref      pins  {frequency_monitor.toggle_meta*/D}                          8.0}
  {reference_lost     mon      pins  {frequency_monitor.lost_meta*/D}                            7.9}
  {reference_lost_out mon      ports {cp_en lock fault fault_code[*]}                             7.9}
  {up_sample          ref_late pins  {detector.up_meta*/D}                                       8.0}
  {dn_sample          div_late pins  {detector.dn_meta*/D}                                       6.9}
  {sample_reset       ref      pins  {detector.up_late*/RESET_B detector.dn_late*/RESET_B}       8.0}
}
