# Utpix timing of a routed block (OpenSTA, `sta -no_init -exit flow/sta.tcl`), by `ut block`.
# Environment: PLATFORM_DIR, DESIGN, OUT_DIR (holds DESIGN.v and DESIGN.spef), SDC.
source $::env(PLATFORM_DIR)/config.tcl
set out $::env(OUT_DIR)
read_liberty $LIB
read_verilog $out/$::env(DESIGN).v
link_design $::env(DESIGN)
read_sdc $::env(SDC)
read_spef $out/$::env(DESIGN).spef
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -digits 4
report_check_types -max_slew -max_capacitance -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
# Power: OpenSTA's default activity (inputs toggle 0.1 per clock period), the Liberty's
# internal, switching (RCX capacitance) and leakage power.
set_power_activity -input -activity 0.1
report_power -digits 6
