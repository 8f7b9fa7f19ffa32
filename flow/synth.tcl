# Utpix synthesis (Yosys, `yosys -c flow/synth.tcl`), driven by `ut block`.
# Environment: PLATFORM_DIR (the generated platform), DESIGN, VERILOG_FILES, OUT.
# The platform's config.tcl gives LIB, DONT_USE, TIEHI, TIELO.
source $::env(PLATFORM_DIR)/config.tcl

yosys -import
# Library cells are black boxes; the structural instances of the block stay as written.
read_liberty -lib $LIB
foreach f $::env(VERILOG_FILES) { read_verilog -defer $f }
hierarchy -check -top $::env(DESIGN)
synth -flatten -top $::env(DESIGN) -run :fine
# Full adders onto the library's own cell where the platform has one (as ORFS does).
if {$ADDER_MAP ne ""} {
  techmap
  extract_fa -fa
  techmap -map $ADDER_MAP
  techmap
  opt -fast -purge
}
synth -flatten -top $::env(DESIGN) -run fine:
opt_clean -purge
set dont [list]
foreach c $DONT_USE { lappend dont -dont_use $c }
# Flip-flops onto the library's own (its Liberty ff groups); enables and other flop
# features the library lacks become logic. A flop or latch left unmapped stops here.
dfflibmap -liberty $LIB {*}$dont
select -assert-none t:\$_DFF* t:\$_SDFF* t:\$_DLATCH* t:\$dff t:\$adff t:\$_ALDFF*
abc -liberty $LIB {*}$dont
opt_clean -purge
# Constants on cell pins and ports: one tie cell per constant bit.
hilomap -hicell {*}$TIEHI -locell {*}$TIELO
# No `assign` in the netlist (OpenROAD reads cell instances only): a port that is
# another port or net gets a buffer.
splitnets -ports
opt_clean -purge
insbuf -buf {*}$BUF
select -assert-none t:\$*
check -assert
tee -o $::env(OUT).stat stat -liberty $LIB
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
