# fres_core layout

The floating-resistor core is the only drawn block of Flovra. `scripts/draw_fres_core.py` draws it with gdstk from the same device lists that type out `cells/fres_core.spice` (`scripts/gen_fres_core.py`), so a change of sizes there moves into the layout on the next `make gds`. The script draws every shape itself: no PCell, no router. The device dimensions (diffusion 0.34 um beside the gate, gate 0.18 um past Activ, 0.62 um of NWell and ThickGateOx around thick-oxide Activ) were read from one sg13_hv device of each kind made by the kit's KLayout PCells. The result is `build/gds/fres_core.gds`, top cell `fres_core`, 187 x 544 um.

![fres_core](fres_core_layout.png)

The picture is written by `make layout` (`scripts/layout_png.py` in `klayout -zz`). NWell, Activ, pSD, GatPoly and Metal1 to Metal3 are shown. In the array the Metal3 straps hide the resistor's Metal2 buses, and Metal4 is left out.

## Floorplan

The unit array is on top and the side row under it, with a channel of Metal3 tracks between them.

The unit array is one column of 71 rows at a 6.8 um pitch. Each row holds one unit pair: the 1u/13u NMOS at left in the substrate and the 4.55u/13u PMOS at right, inside one NWell for all unit PMOS at NW. A p+ substrate tie runs under every NMOS and an n+ tie under every PMOS, so no N+ lies more than 2 um from a tie. Vertical Metal2 buses carry every net of the array:

| Place | Buses (left to right) |
|---|---|
| left of the NMOS column | XA, RPM, XB |
| over the NMOS column | VSS, VCN, VCNB, VSS |
| between the columns | RA, RPQ, RB |
| over the PMOS column | NW, VCP, VCPB, NW |
| right of the PMOS column | XA, RPM, XB |

Each row reaches its buses through Metal1 jogs: the terminal jog crosses the middle from the NMOS drain to the PMOS drain, and each far-node jog runs outward from a source. A gate is contacted under its own gate bus, which is why the gate poly runs 0.48 um past Activ on one side. The replica's nets sit between those of side A and side B, and the far buses keep the same order on both sides, so XA and XB each take one inner and one outer place. The extracted capacitance shows the symmetry (table below).

Every RA, RB, XA, XB, RPQ and RPM bus has a Metal3 and a Metal4 strap of 1 um over it for the full length of the column, joined to the Metal2 by two Via2 and two Via3 in every row. A 0.5 um Metal2 bus alone along the 484 um column cost section B about 1.1 % of its conductance against section A when the core was extracted with wire resistance, which put ratio32_8 near 0.989. With the straps each bus has five times the width and the ratio stays inside its row (table below). The gate and tie buses carry almost no current and are not strapped. The straps leave 0.5 um between neighbours, so the wide-line spacing rules hold.

The 69 unit pairs are placed so that every group has its centroid at the middle row. The three groups of seven (section A side A, section A side B and the replica) cannot all use the middle row, so AA takes the middle and one mirrored pair of rows, AB takes the rows at -2, -1 and +3 from the middle and R those at +2, +1 and -3. Every other row is paired with its mirror image and given to the group that is furthest behind its share, which interleaves the two section B groups through the whole column. One dummy row closes each end. Its NMOS has gate, source and drain on VSS and its PMOS has all three on NW. Signoff's LVS drops such shorted devices, and the kit's deck matches with them in place.

The side row holds both sides' shunt, copy, standing-bias, mirror, cascode and pull devices, side B as the mirror image of side A. The PMOS of both sides share one NWell at VDD in the middle of the row, 44 um below the NW well. The shunt and copy pair (MNSA and MNYA) and the mirror pair (MPMA1 and MPMA2) are each drawn as four fingers in the order A B B A around shared sources, and MPBA as two fingers. Every diffusion and every gate finger rises on its own Metal2 stub to the Metal3 track of its net. The array buses that the side row needs (RA, RB, XA, XB and VSS) come down to the first six tracks, and so do both RPM buses, which are joined there. The script shifts the side row sideways, in 0.05 um steps, until no stub runs beside an array bus that comes down past it.

Every port is labelled on metal in the top cell. The array's nets are labelled on their Metal2 buses and the side row's nets (VGNA, VGNB, VCASN, VCASP, VBN, IBF, EN, ENB, VDD) on their Metal3 tracks.

## Isolated p-well

When `UNIT_N_BODY` in the generator names a net other than VSS, the script puts the NMOS column into an isolated p-well. It draws an nBuLay under the column and a 2 um NWell ring around it, ties the ring to the p-well's net along its bottom, contacts it between the jogs along its sides (LU.d allows at most 6 um of tie beyond a contact), and joins the p-well's and the PMOS well's tie buses on a track when both bodies are one net. The generator then types the isolbox at the drawn nBuLay size, and the script stops if the two differ. With the unit NMOS bodies at NW this drew clean and the kit's LVS deck matched, but the amplifier failed at typical (doc/failures.md), so the bodies are at VSS and no isolated p-well is drawn. signoff's LVS also refused the isolbox in the schematic in that trial.

## Checks

`make layout` runs the script, the kit's KLayout DRC deck on one thread without density (`run_drc.py --mp=1 --no_density`), the kit's LVS deck against the schematic, `signoff extract signoff/fres_core.toml`, our own rule script and the picture. The kit's LVS script exits 0 on a mismatch, so the Makefile looks for the deck's match line, and it counts the items in the DRC report as well. The kit's netlist reader takes MOS only as M lines and stops at inline `$` comments, so the deck is given a copy of the schematic with both changed. `scripts/layout_rules.py` measures LU.b (every part of an N+ area outside an NWell within 20 um of a contacted p+ tap outside an NWell) and the wide-line spacing rules of the specification on the GDS. As the kit's deck is written, its own LU.b flags an N+ transistor area only when no part of it comes within 20 um of a tie, so a long transistor tied at one end would pass there and fail here (read in the deck, not run). Its tests are in `tests/test_layout_rules.py`, with the layouts described in `tests/cases/layout_rules/`.

`signoff/fres_core.toml` judges the core on its own at tt_3v3_27, ss_3v0_m40 and ff_3v6_105. One row is the terminal conductance at gain 32 over that at gain 8, against 31/7, with the replica servoed to 1/20 kOhm (`benches/fres_core_ratio.sp`, the nullator loops from `cells/fres_nullator.spice`). The DC testbench `benches/fres_core_dc.sp` adds rows for the X error, r_x and the mirror headroom. The configuration's planted fault removes the via that joins the first replica row to the RPQ bus.

The kit's DRC and LVS, the extraction and the rule script ran in `make layout` on commit cd5741c, the first with the straps.

| Check | Command | Result |
|---|---|---|
| Kit DRC, main and maximal rules | `make layout` | 0 violations |
| Kit LVS deck | `make layout` | netlists match |
| Magic and netgen | `signoff extract signoff/fres_core.toml` | wrote build/extracted/fres_core.spice (the match itself is the lvs check below) |
| LU.b and wide-line spacing | `scripts/layout_rules.py build/gds/fres_core.gds` | 0 violations (87 N+ areas, 73 substrate ties) |
| Whole configuration | `signoff run signoff/fres_core.toml -j 2` on commit cd5741c | SIGNOFF PASS (lvs, drc, pex, spec, faults), 281 s |
| ratio32_8 | same run | 0.99994 at tt_3v3_27, 0.99992 at ss_3v0_m40, 0.99986 at ff_3v6_105 (0.995 to 1.005) |
| xerr, rx and headroom | same run | worst 0.053 mV, 1.06 Ohm and 113 mV, all at ff_3v6_105 |
| Fault replica_drain_open | same run | caught by lvs |
| ratio32_8 with wire resistance | `signoff run` of a copy of `signoff/fres_core.toml` with `parasitics = "rc"` and the ratio testbench only, on commit cd5741c | 0.99713 at tt_3v3_27, 0.99721 at ss_3v0_m40, 0.99692 at ff_3v6_105, 891 s with -j 2 |

Not checked: density (the core is no finished tile) and antennas. The X error, r_x and headroom rows have not been run with wire resistance on the strapped core (the dc testbench takes about 25 min a corner that way).

Extracted capacitance of the resistor's nets, from `build/extracted/fres_core.spice` (Magic, capacitance only):

| Net | RA | RB | XA | XB | RPQ | RPM |
|---|---|---|---|---|---|---|
| Total (fF) | 229.5 | 229.1 | 403.2 | 403.4 | 255.6 | 501.7 |

RA couples 9.4 fF to RB, and XA 9.4 fF to XB. These are from `make layout` on commit cd5741c. Without the straps (commit 13f7b3c) the totals were 100.6, 100.6, 149.4, 149.9, 64.8 and 122.5 fF. RPM sits between the XA and XB straps on both sides, so it gains the most.

## The core back in Flovra

The comparison below was run on the earlier cells of commit 25ce3af, with 1u/20u units and no straps, and has not been repeated for the present ones. The straps more than double the loads of the resistor's nets, so the bandwidth figures below do not stand for the strapped core.

The straps were judged against the unstrapped core of commit d5e581a on the present cells with `signoff sim signoff/flovra.toml ac --corner tt_3v3_27 -j 1` and `signoff sim signoff/flovra.toml loops --corner ff_3v6_105 -j 1`, the unstrapped one from a copy of the project. Every row of both benches was met in both runs.

| Figure | Strapped core (cd5741c) | Unstrapped core (d5e581a) |
|---|---|---|
| bw8_mhz at tt_3v3_27 | 1.6087 | 1.5839 |
| bw32_mhz at tt_3v3_27 | 0.51248 | 0.51182 |
| pm_null_deg, least | 62.61 | 63.10 |
| pm_servo_deg, least | 59.75 | 60.50 |
| pm_rt_deg, least | 56.70 | 53.31 |
| fc_rt_mhz, least | 2.496 | 2.918 |
| pm_a3_deg, least | 55.97 | 55.97 |

The loop figures are at ff_3v6_105 only, and the other corners and benches were not run on the strapped core.

`signoff/flovra.toml` gives fres_core its layout, so every bench there simulates the extracted core, and the estimated inner wire loads of the core are gone from `cells/flovra.spice`. The figures below come from `signoff sim signoff/flovra.toml gain --corner tt_3v3_27 --samples 0 -j 1` and `signoff sim signoff/flovra.toml ac --corner tt_3v3_27 -j 1` at the decks' common mode of 1.25 V, with and without `--schematic`, all at tt_3v3_27 unless the row names a corner. The last column is the schematic with the old wire loads (30 fF on RA and RB, 10 fF on Q and PM), run from a copy of the project.

| Figure | Extracted core | Schematic core | Schematic core with wire loads |
|---|---|---|---|
| err8_pct | 0.49116 | 0.48953 | 0.48953 |
| err32_pct | 0.27227 | 0.27074 | 0.27074 |
| pq32_mv | -0.074484 | -0.074485 | -0.074485 |
| bw8_mhz | 1.5845 | 1.5760 | 1.5776 |
| bw32_mhz | 0.51133 | 0.51199 | 0.51203 |
| bw8_mhz at ss_3v0_105 | 1.2247 | not run | 1.2205 |
| bw32_mhz at ss_3v0_105 | 0.39573 | not run | 0.39628 |

The last two rows are from the same ac command at ss_3v0_105, where the results put the worst bandwidth.
