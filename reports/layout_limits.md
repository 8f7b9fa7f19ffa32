# Layout limits of the 3.36 um, Metal1-only template (measured)

What the cell generator (macros/lib/cellgen.rb) and hand layouts found on the template of
tech/template.yaml. Numbers are the kit's rules; "levels" are horizontal Metal1 rows.

## The gap
NWell edge 1.45 with NW.c = NW.d = 0.31 puts NMOS Activ below 1.14 and PMOS Activ above
1.76: a 0.62 um gap. Gate end caps (Gat.c 0.18) reach 1.32 and 1.58, so a gate contact in
the gap (poly pad 0.30) fits only beside a gate slot whose other neighbour carries the same
net or nothing: a pad between two gates of different nets is 0.04 um from one of them.

## Horizontal Metal1 levels
- wide NMOS (Wn >= 0.63, contacts kept low): nj 1.05, gp 1.47, pj 1.89, tp 2.95 (PMOS Wp <= 0.97)
- narrow NMOS (Wn 0.49-0.51): bt 0.41 (with gate pads below the NMOS), gp, pj, tp
nj and bt exclude each other (the NMOS contact strip 0.67-0.93 sits between them), and no
second level fits above the PMOS contacts. Four levels in all; the kit's 3.78 um row has more.

## Gate contacts beside rail columns
A pad on the gate line above the PMOS (tp) or below the NMOS (bt) is 0.255 um from the
neighbouring contact column; a VDD (VSS) column runs its strip through that level to the
rail, so a gate between a rail column and anything else can only be contacted in the gap.
In a parallel PMOS stack (NAND) every gate sits beside VDD.

## What routes
| cell | result |
|---|---|
| inv, buf, tie, decap, nand2, nor2 (hand macros) | DRC/LVS clean, 3-8 sites |
| nand3_1, aoi21_1 (generated) | DRC/LVS clean at 6 sites; 5 sites (the kit's 2.40 um) does not route |
| and2 (nand2 + inv), oai21 (generated) | no placement routed in 300-400 tries |
| xor2 (Fig. 2(b), 7T) | generator: no placement routed (6000 placements of <= 13 slots); by hand (macros/xor.rb): DRC/LVS clean at 7 sites |
| xnor2 (Fig. 2(b), 7T) | by hand (macros/xnor.rb): DRC/LVS clean at 7 sites |
| mux2 (6T TG) | by hand (macros/mux.rb): DRC/LVS clean at 6 sites |

The pass-transistor cells fail on one pattern: an output column that joins NMOS and PMOS
fences the gap and the pj level, while the crossed gates (A over B, S over SN) need pads on
both sides of it. Options for a later decision, none taken here: Metal2 inside complex cells
(the issues forbid it), a taller row for the adder family only (a second template), or
wider pass-gate cells with diffusion breaks placed by hand to isolate each gate contact.

## What the hand layouts add (macros/mux.rb, xor.rb, xnor.rb)
The generator's model has one gate pitch and Metal1 only over fixed levels. Four more
resources route the pass-gate cells, all inside the kit's rules:
- **Lanes outside the devices.** A narrow NMOS (Wn <= 0.50, Activ from 0.64) leaves a
  Metal1 lane at 0.34-0.50 below it whose contacts on poly keep Cnt.e (0.14) to the Activ,
  and a poly lane at y0-0.20..y0-0.07 (Gat.d). A PMOS of Wp <= 0.97 leaves one Metal1
  lane above it; Wp <= 0.63 leaves two (py1+0.14 and py1+0.48, M1.b to the VDD rail).
- **Poly under Metal1.** A poly lane crosses under rail and signal columns: it joins gates
  of one net across diffusion breaks and columns (never across another gate line).
- **The gap jog.** An NMOS gate and the PMOS gate one slot to its right (or left) join by a
  poly staircase through the gap: low run 1.27-1.40 (Gat.b under the other PMOS gate's cap),
  high run 1.50-1.63 (Gat.b over the other NMOS gate's cap), a 0.13 riser between. The space
  beside the column the jog passes is widened by 0.11 (0.49 between the two caps). This is
  how crossed TG gates (S over SN) close without a contact.
- **Pads off the gate centre.** A lane pad may sit up to 0.135 off its gate line (its poly
  still spans the line) so its Metal1 keeps M1.b from a neighbouring rail or pin column;
  the space after that gate grows by 0.02 when the next gate line rises past the pad.
- A column whose Activ ends (the short row of a strip) lets a signal column rise or fall
  beside the other row's devices, so a pin can join an NMOS source and a PMOS lane.
Pins that no column puts on an x track take a gap stub (mux2 A0).

## xorxnor2 (Fig. 2(e), 12T): 9 sites (macros/xorxnor.rb)
The obvious order, XOR core | shared NOT | XNOR core, does not route: four nets (AN both
ways, A from both sides, B between the cores) must cross the NOT's columns, and its VDD
and VSS columns cut every Metal1 level over it. What routes is one strip per polarity:
the NMOS and PMOS chains AN-VSS-nd1-X-B-XN-A and AN-VDD-pu1-XN-B-X-A have the same gate
order (A B A AN A B), so all 12 devices share one strip each way, AN, B and A become
straight columns, and only X and XN cross, both above the B column through two widened
Metal1 channels (lanes T1 and T2 above the PMOS); B leaves on the lane below the NMOS.
AN and A reach their far gates on poly lanes above the PMOS and below the NMOS.
