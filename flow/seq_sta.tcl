# Sign-off timing of the routed sequencer at one corner: that corner's Liberty alone, the routed design, its
# parasitics (the flow's extraction), the SDC with its 5% derate, clocks propagated. Run by flow/seq_flow.sh.
# Environment: SEQ_LIB (one Liberty file), SEQ_ODB, SEQ_SPEF, SEQ_SDC, SEQ_OUT (a folder for the reports).
foreach var {SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_OUT} {
  if { ![info exists ::env($var)] || ![file exists $::env($var)] } {
    error "seq_sta.tcl: $var is not set or names nothing"
  }
}
set out $::env(SEQ_OUT)

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_spef $::env(SEQ_SPEF)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

report_parasitic_annotation -report_unannotated > $out/annotation.rpt
check_setup -verbose > $out/check_setup.rpt
# the worst path of each group (registers, outputs, and the gated clock: the OR gate's enable)
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 > $out/setup.rpt
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 > $out/hold.rpt
# the clock gate's own checks, inferred by the timer at the OR cell where clk meets the enable
report_check_types -clock_gating_setup -clock_gating_hold -verbose -digits 4 > $out/gating.rpt
report_check_types -recovery -removal -verbose -digits 4 > $out/recovery.rpt
report_worst_slack -max -digits 4 > $out/worst_max.rpt
report_worst_slack -min -digits 4 > $out/worst_min.rpt
# the constraints as the timer holds them, for the derate it applied
write_sdc -digits 4 $out/readback.sdc
