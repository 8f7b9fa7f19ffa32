* ut_colbuf_2: tri-state non-inverting column driver, drive x2. Z = A while EN_N = 0;
* Z is high-Z while EN_N = 1. Enable is ACTIVE LOW (EN_N), as TE_B of the kit's
* sg13g2_ebufn_2, so the cell is a pin-for-pin stand-in for it. 14 transistors. Own topology:
*   enable inverter   N2/P2: en = !EN_N
*   NOR2 predriver    N3/N4 (parallel), P3/P4 (series, A next to ng): ng = !(A | EN_N)
*   NAND2 predriver   N5/N6 (series, A next to pg), P5/P6 (parallel): pg = !(A & en)
*   output stack      N0/N1 (gate ng, parallel) pull Z to VSS, P0/P1 (gate pg, parallel)
*                     pull Z to VDD: two fingers each.
* Enabled (EN_N = 0, en = 1): ng = !A and pg = !A, so the output pair is an inverter of !A,
* Z = A. Disabled (EN_N = 1, en = 0): ng = 0 and pg = 1, both output devices are off and Z
* floats (only the drains of N0/N1/P0/P1 hang on the column line).
* Why this topology: the output devices have a single device (no series enable device)
* between Z and each rail, so a finger of 0.74/1.12 gives the pull of ut_inv_1 and the two
* fingers give x2 at the smallest output area and Z capacitance; a clocked-inverter stack
* would need four times the devices for the same pull. The enable is gated in the
* predriver instead (NAND/NOR), whose devices are small (0.50/0.60) because they only load
* the output gates. ng and pg are separate nets from gates with different switching
* levels (NOR2 low, NAND2 high), which keeps the output pair's crowbar current short.
* Layout (macros/colbuf.rb, 11 sites): three Activ strips, output | NOR2 + inverter |
* NAND2; all predriver gates straight; the output gates are split at the gap (ng below
* from a gap pad, pg above from a poly lane over the PMOS).
* Widths as cells/ut_colbuf_2/sizing.yaml: output NMOS 0.74 and PMOS 1.12 per finger (each
* finger = ut_inv_1), predriver NMOS 0.50 and PMOS 0.60. Series orders are the layout's.
* Hand-written.
.SUBCKT ut_colbuf_2 A EN_N Z VDD VSS
*.PININFO A:I EN_N:I Z:O VDD:B VSS:B
MN0 Z ng VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN1 Z ng VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Z pg VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Z pg VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MN2 en EN_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP2 en EN_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN3 ng A VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN4 ng EN_N VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP3 ng A y VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP4 y EN_N VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MN5 x en VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN6 pg A x VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP5 pg en VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
MP6 pg A VDD VDD sg13_lv_pmos m=1 w=0.60u l=0.13u ng=1
.ENDS
