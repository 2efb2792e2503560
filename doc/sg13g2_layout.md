# SG13G2 layout reference

The SG13G2 VDBA is drawn by the same generator as on SKY130, with the layers and rules of `necova/kits/sg13g2.py`. Cont joins Activ and GatPoly straight to Metal1, and Metal1 carries the ties inside a device (the DTMOS tap to its gate, the nfet tap to its source). The pads of every device and the strips from them are on Metal2, the channel buses on Metal3 and the trunks that cross the rows on Metal4. The Miller capacitor is the kit's cap_cmim between Metal5 and TopMetal1, reached from Metal4 through Via4. Rule names below are those of the kit's layout rules (Rev. 0.4), where Mn stands for Metal2 to Metal5 and Vn for Via2 to Via4. Every value in the kit file's table is the same in the document and in the kit's KLayout deck.

signoff judges an IHP layout with the kit's KLayout DRC deck and with Magic's extraction matched by netgen. The kit's own KLayout LVS deck is not run, but it reads the devices the same way.

## Transistors

Neither transistor needs a marker layer. The gate is GatPoly over Activ, and the implant and the well decide its type.

| | sg13_lv_pmos | sg13_lv_nmos |
|---|---|---|
| gate, KLayout LVS | Activ and pSD and GatPoly, source and drain in NWell | Activ without pSD (and without nSD:block) and GatPoly, outside NWell |
| gate, Magic | DIFF, POLY, PSD and NWELL | DIFF and POLY without PSD and NSDBLOCK |
| must not cover the gate | ThickGateOx (makes the 3.3 V device), SalBlock, RES, PolyRes, EXTBlock, TRANS, Substrate (40/0), nSD (7/0), Recog diode and esd, IND |  as for the pmos |
| body | the NWell under the gate | the substrate, every region outside NWell and PWell:block |
| W | the gate's edge along source and drain | as for the pmos |
| L | the gate's extent between source and drain | as for the pmos |
| Magic's netlist | `X1 d g s b sg13_lv_pmos ad= pd= as= ps= w=2u l=1u` | `X0 d g s b sg13_lv_nmos ... w=1u l=1u` |

Magic writes as and ad as W times the diffusion beside the gate, and ps and pd as 2 (W + that length). The test cell, with 0.34 um of diffusion each side, gave as = ad = 0.68p and ps = pd = 4.68u for W = 2 um, and 0.34p and 2.68u for W = 1 um. LVS compares W and L only. The schematic gives them in metres (`w=2e-06 l=1e-06`), as the kit's SPICE does. The smallest diffusion beside a contacted gate is Cnt.c + Cnt.a + Cnt.f = 0.34 um, above Act.c.

nSD must not be drawn. n+ is wherever Activ has no pSD, and nSD over a gate removes the transistor from the kit's LVS deck. The document allows nSD as a drawing layer only where it equals pSD (rhigh).

## Ties

| | n-tap | p-tap (substrate tie) |
|---|---|---|
| drawn | Activ in NWell without pSD | Activ with pSD outside NWell |
| implant | pSD.d1, 0.03 um from pSD | pSD.c1, 0.03 um inside pSD |
| well | NW.e, 0.24 um inside NWell | NW.f, 0.24 um from NWell |
| joins | NWell, which is the pmos body, to its Cont | the substrate, which is the nmos body, to its Cont |
| latch-up rule | LU.a, 20 um from P+Activ in NWell | LU.b, 20 um from N+Activ outside NWell |
| counts for the latch-up rule | only with a Cont on it | always, with or without a Cont |
| without a Cont | LU.a fails, and LVS finds the well on a net of its own | drc passes, and LVS finds the nmos body on `untied_substrate` |

A Cont needs Metal1 over it in any case (Cnt.h, M1.c). A contacted n-tap without Metal1 satisfies LU.a but fails Cnt.h, and the well is then left unconnected. Magic names the substrate net after the label of the metal that reaches a p-tap, so the test cell's nmos body came out as vss.

Every contacted tie must have a Cont within 6 um of each part of its Activ (LU.d, LU.d1), so the Conts of a closed p+ ring are at most 12 um apart. A ring's hole must hold 0.15 um2 of Activ hole (Act.e) and 0.25 um2 of pSD hole (pSD.l). A tap of one column is 0.30 um wide (Cnt.a + 2 Cnt.c) and must then be at least 0.41 um long (Act.d). Its pSD must be at least 0.25 um2 (pSD.k).

## Well and latch-up rules as the deck checks them

| Rule | Value | Deck | What the deck checks |
|---|---|---|---|
| NW.b | 0.62 um | main (feol/5_1_nwell.drc) | space between NWell of one net, the nets traced through the taps, Cont and the metal stack |
| NW.b1 | 1.80 um | main (feol/5_1_nwell.drc) | space between NWell of different nets, and PWell:block to NWell, counted where it lies over PWell |
| LU.a | 20.0 um | sg13g2_maximal.drc | P+Activ in NWell beyond an n-tie grown by 20 um inside the NWell, the tie being N+Activ in NWell without SalBlock that covers a Cont |
| LU.b | 20.0 um | main (feol/7_2_latchup.drc) | N+Activ outside NWell that does not touch a p-tap grown by 20 um in 0.5 um octagonal steps, the p-tap being any P+Activ outside NWell |

Two wells whose taps are joined by metal are one net and need only NW.b. Two wells at 0.615 um on one net fail NW.b and pass at 0.62 um. On two nets they fail NW.b1 at 1.795 um and pass at 1.80 um. A well without a tap is a net of its own. The deck also counts an uncontacted n-tie that lies in a hole or notch of a pSD shape, but a separate uncontacted n-tap fails, as the test cell showed.

## cap_cmim

The capacitor is MIM (36/0) over Metal5, which is the bottom plate (MINUS). The top plate (PLUS) is TopMetal1, joined to the MIM through Vmim (129/0), which the kit uses in place of TopVia1 inside the capacitor so that its tools do not see a short.

| Rule | Value | Meaning |
|---|---|---|
| MIM.a | 1.14 um | MIM width |
| MIM.b | 0.60 um | MIM spacing |
| MIM.c | 0.60 um | Metal5 enclosure of MIM |
| MIM.d | 0.36 um | MIM enclosure of TopVia1 |
| MIM.e | 0.60 um | TopMetal1 spacing to MIM |
| MIM.f | 1.30 um2 | MIM area |
| MIM.g | 5625 um2 | largest MIM area |
| MIM.gR | 174800 um2 | recommended MIM area of a chip, checked |
| MIM.h | | every MIM under Vmim or TopVia1 |
| TV1.a | 0.42 um | TopVia1 size |
| TV1.d | 0.42 um | TopMetal1 enclosure of TopVia1 |
| TM1.a | 1.64 um | TopMetal1 width |

The kit's cmim cell and Magic's GDS output draw Vmim as 0.42 um squares 0.84 um apart, 0.36 um inside the MIM edge, under TopMetal1 that encloses them by 0.42 um. The deck checks no size, spacing or enclosure of Vmim (TV1 and MIM.d read TopVia1 only). A TopMetal1 enclosure of 0.415 um around the Vmim array passed. MIM.f sets the smallest square at 1.145 um, because a 1.14 um square holds 1.2996 um2. TM1.a makes the top plate of so small a capacitor 1.64 um wide, larger than the MIM, which passes because MIM.e measures only the spacing outside it.

Magic extracts `X0 plus minus cap_cmim l=s w=s` for a square of side s, the top plate first, with l and w in um (`l=1.145u w=1.145u` in the test). The model's cmim_core has 1.5 fF/um2 and 40 aF/um of perimeter, so a square of side s in um holds 1.5 s² + 0.16 s fF.

## What signoff's drc runs on ihp-sg13g2

signoff runs the kit's deck three times on a cell. The main deck `ihp-sg13g2.drc` runs once for the front end (deep mode) and once for the back end (flat), the latter with the grid, angle, pin and forbidden-layer checks. `rule_decks/sg13g2_maximal.drc` then adds the remaining rules, among them NW.a, NW.c to NW.f, Act.c to Act.e, Gat.c, Gat.e, Gat.f, the pSD rules other than pSD.c1, Cnt.f to Cnt.j, Mn.c, Mn.c1, Mn.d, the b1 and c1 rules of the vias, MIM.a, MIM.b, MIM.e to MIM.h and the latch-up rules other than LU.b. Recommended rules run. Density rules (`density.drc`) run only for a cell with `density = true`, and antenna rules never run. No boundary layer is required. The kit's cells and its LEF map put prBoundary on 189/4, which Magic reads, while the density deck takes prBoundary on 189/0 as the window when density runs.

A small cell most often meets these rules.

| Rule | Value | Consequence |
|---|---|---|
| M1.d | 0.09 um2 | a Metal1 pad on one Cont of 0.26 by 0.35 um, for example |
| M1.c1 | 0.05 um | Metal1 past a Cont on two opposite sides, 0 on the other two (M1.c) |
| V1.c, V1.c1 | 0.01, 0.05 um | Metal1 at least 0.21 um wide under a Via1, 0.05 um past it along the strip |
| Mn.d | 0.144 um2 | a Metal2 pad on one Via1 of 0.38 by 0.38 um, for example |
| Act.d | 0.122 um2 | one-column taps at least 0.41 um long |
| Gat.e | 0.09 um2 | GatPoly area |
| pSD.k | 0.25 um2 | pSD area, also around a small p-tap |
| pSD.i, pSD.j | 0.30 um | pSD past a pfet gate, and pSD away from an nfet gate |
| Cnt.g, Cnt.h, Cnt.j | | every Cont in Activ or GatPoly, under Metal1, and never on a gate |
| Gat.f | | gates are rectangles |
| Pin | | every .pin shape inside its drawn layer |
| forbidden | | none of BiWind, PEmWind, BasPoly, DeepCo, PEmPoly, EmPoly, LDMOS, PBiWind, NoDRC, Flash, ColWind |
| grid | 5 nm | every shape |

## Where the kit's sources differ

The rules above agree between the document and the deck. The deck's `sg13g2_tech_default.json` holds 1.0 um for AFil.b, 2.0 um for MFil.a1 and 0.6 um for MFil.b, where the document and the deck's own checks use 0.42, 1.00 and 0.42 um. These are filler rules and do not concern the drawn cells. Magic's DRC file still holds a 0.81 um spacing from Via4 to the MIM (MIM.i), which the document removed in Rev. 0.2 and signoff does not run.
