* ut_hitlatch_1: set-on-hit latch with asynchronous active-low reset, for a pixel hit
* counter. HIT = 1 (a pulse) sets Q = 1; RN = 0 clears Q = 0; Q holds while HIT = 0 and
* RN = 1. RESET WINS: with HIT = 1 and RN = 0 together, Q = 0 (and Q rises only once RN
* is released while HIT is still high). Static; 8 transistors. Own topology:
*   OAI21     N1/N2 (HIT || Q, from qb to x), N3 (RN, x to VSS),
*             P1/P2 (HIT, Q in series, VDD to qb), P3 (RN, VDD to qb):
*             qb = !(RN & (HIT | Q))
*   inverter  N4/P4: Q = !qb
* The OAI is the set/reset latch: its Q input closes the loop (Q = 1 keeps qb low through
* N2), HIT opens the pull-down (set), RN in series with the whole pull-down and alone in
* the pull-up forces qb = 1 (Q = 0) whatever HIT and Q are, which is what makes reset win.
* Why this topology: no node is ever driven by two sources at once (no ratioed fight, no
* clock), so the set needs no sizing against a keeper: the minimum HIT pulse is just the
* loop delay (HIT -> qb -> Q -> N2). Eight devices fill one diffusion strip per row of four
* straight gates HIT, Q, RN, qb (macros/hitlatch.rb, 6 sites):
*   NMOS: x [HIT] qb [Q] x [RN] VSS [qb] Q      PMOS: VDD [HIT] z [Q] qb [RN] VDD [qb] Q
* QN is not a pin: qb is the loop node, a pin on it would add its load to the set path.
* Widths as cells/ut_hitlatch_1/sizing.yaml: NMOS 0.50 (the row height the Q poly lane
* below the NMOS leaves), PMOS 0.74 (the RN gate contact above it keeps Metal1 off the
* VDD rail). Hand-written.
.SUBCKT ut_hitlatch_1 HIT RN Q VDD VSS
*.PININFO HIT:I RN:I Q:O VDD:B VSS:B
MN1 qb HIT x VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN2 qb Q x VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MN3 x RN VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP1 z HIT VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP2 qb Q z VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MP3 qb RN VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
MN4 Q qb VSS VSS sg13_lv_nmos m=1 w=0.50u l=0.13u ng=1
MP4 Q qb VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u ng=1
.ENDS
