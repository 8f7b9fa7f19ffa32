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
| xor2 (Fig. 2(b), 7T) | no placement routed: 6000 placements of <= 13 slots, both NMOS modes |
| mux2 (6T TG) | see below |

The pass-transistor cells fail on one pattern: an output column that joins NMOS and PMOS
fences the gap and the pj level, while the crossed gates (A over B, S over SN) need pads on
both sides of it. Options for a later decision, none taken here: Metal2 inside complex cells
(the issues forbid it), a taller row for the adder family only (a second template), or
wider pass-gate cells with diffusion breaks placed by hand to isolate each gate contact.
