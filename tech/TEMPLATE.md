# The Onslew row template (site `ons12t`)

Every Onslew cell is drawn on one frame: a row 5.04 um high made of sites 0.48 um wide.
The figures are not typed anywhere: `onslew/pdk/template.py` computes them (class `T`) from the
few choices in `tech/template.yaml` and the kit's rule values in `tech/rules.yaml`
(`onslew.pdk.rules.R`, by the kit's rule name). The table below is written by
`python3 tech/make_template_doc.py` from `T`; for each row the script also recomputes the
figure from the rules it names and refuses to write a row that disagrees
(`tests/test_template.py`, `test_figures_table_refuses_a_figure_its_rule_does_not_give`), and
`test_figures_table_matches_T` regenerates the table and compares it with the block between the
figures markers of this file. No test reads the rest of this file, and no test holds
`template.png` to what the script draws (`test_picture_is_a_png` checks that it is a PNG).

![two rows of the template](template.png)

`template.png` (drawn by KLayout with the kit's `sg13g2.lyp` colours; rulers and lines are
view annotations, not layout): two rows `ons_tap | ons_inv_1 | ons_fill_1 | ons_inv_1_tapped`,
the upper row mirrored (MX) so that both share the VDD rail at y = H. The horizontal lines
mark the band edges of the lower row. `ons_inv_1_tapped` is the tapped variant described
below; it is a demonstration, not a library cell.

## Figures

Coordinates in um, origin at the cell's lower left corner; the VSS rail is centred on y = 0,
the VDD rail on y = H. Rule names are the kit's (`Act.b` is `R["Act_b"]`), with their values.

<!-- figures:begin (tech/make_template_doc.py) -->
| Figure | `T.` | um | Set by |
|---|---|---|---|
| Row height H | `H` | 5.04 | 12 tracks (template.yaml) x Metal1 pitch 0.42 (tech LEF) |
| Site width W | `W` | 0.48 | 1 x Metal2 pitch 0.48 (tech LEF) |
| Metal1 rail width, centred on y = 0 (VSS) and y = H (VDD) | `rail_w` | 0.44 | choice (template.yaml), as the kit's rails |
| Metal1 pin bar width (minimum) | `pin_w` | 0.21 | V1.a 0.19 + 2 x V1.c 0.01 |
| Activ inset from the cell's left/right edge | `act_in` | 0.105 | Act.b 0.21 / 2 |
| GatPoly inset | `poly_in` | 0.09 | Gat.b 0.18 / 2 |
| Metal1 inset (non-pin shapes) | `m1_in` | 0.09 | M1.b 0.18 / 2 |
| Tap Activ half height (strip centred on a rail) | `tap_act_h` | 0.15 | Cnt.a 0.16 / 2 + Cnt.c 0.07 |
| ptap pSD half height | `ptap_psd_h` | 0.18 | max(tap_act_h + pSD.c1 0.03, Cnt.a / 2 + Cnt.g2 0.09) |
| NWell and pSD lower edge y_nw | `y_nw` | 2.31 | 5.5 Metal1 pitches (template.yaml) |
| NWell upper edge (encloses the ntap) | `nw_top` | 5.43 | H + tap_act_h + NW.e 0.24 |
| pSD upper edge (clear of the ntap) | `psd_top` | 4.86 | H - tap_act_h - max(pSD.d1 0.03, Cnt.g1 0.09 - Cnt.c) |
| NWell beyond the cell's left/right edge | `nw_ext` | 0.24 | max(NW.c 0.31 - act_in, NW.e 0.24) (edge PMOS; ntap strip reaching the edge) |
| pSD beyond the cell's left/right edge | `psd_ext` | 0.075 | pSD.c 0.18 - act_in |
| NMOS Activ band, lowest edge | `n_lo` | 0.48 | ptap_psd_h + max(pSD.d 0.18, pSD.j 0.3) |
| NMOS Activ band, highest edge | `n_hi` | 2 | y_nw - max(NW.d 0.31, pSD.j) |
| PMOS Activ band, lowest edge | `p_lo` | 2.62 | y_nw + max(NW.c, pSD.i 0.3, pSD.c) |
| PMOS Activ band, highest edge | `p_hi` | 4.56 | psd_top - max(pSD.i, pSD.c) |
| Metal1 signal shapes, lowest edge | `m1_lo` | 0.4 | rail_w / 2 + M1.b |
| Metal1 signal shapes, highest edge | `m1_hi` | 4.64 | H - rail_w / 2 - M1.b |
| Widest single-finger NMOS | `n_hi - n_lo` | 1.52 | NMOS band |
| Widest single-finger PMOS | `p_hi - p_lo` | 1.94 | PMOS band |

Metal1 track lines (pitch 0.42, wire width 0.16 from the tech LEF):

| k | y (um) | use |
|---|---|---|
| 0 | 0 | VSS rail |
| 1 | 0.42 | blocked (closer than M1.b to a rail) |
| 2 | 0.84 | usable |
| 3 | 1.26 | usable |
| 4 | 1.68 | usable |
| 5 | 2.1 | usable |
| 6 | 2.52 | usable |
| 7 | 2.94 | usable |
| 8 | 3.36 | usable |
| 9 | 3.78 | usable |
| 10 | 4.2 | usable |
| 11 | 4.62 | blocked (closer than M1.b to a rail) |
| 12 | 5.04 | VDD rail |

Usable horizontal Metal1 tracks: 9 (k = 2 .. 10).

Pin bars and Metal2 tracks: x = 0.24 + 0.48 k (site centres; Metal2 pitch 0.48, one Metal2 track per site).

Latch-up: LU.a 20 um (P+ Activ to an ntap), LU.b 20 um (N+ Activ to a ptap).
<!-- figures:end -->

## What the figures mean

**Site.** `ons12t` is W = 0.48 wide (one Metal2 pitch, so every site has one vertical Metal2
track through its centre) and H = 5.04 high (twelve Metal1 pitches of 0.42, so the horizontal
Metal1 tracks y = 0.42 k line up from row to row, mirrored or not). Every cell is a whole
number of sites wide; its prBoundary (189/4) is the box 0, 0 .. width, H.

**Rails.** VSS and VDD are Metal1 pins (8/0 drawing, 8/2 pin, 8/25 label) `rail_w` wide,
centred on y = 0 and y = H, running the full cell width, so that abutted cells join them and
rows flipped in turn share them. The rails block the track lines next to them: a Metal1 shape
must keep M1.b from a rail, which leaves the lines listed as usable above (`m1_lo` .. `m1_hi`
bound every non-rail Metal1 shape).

**Pins.** Signal pins are vertical Metal1 bars centred on site centres x = 0.24 + 0.48 k,
at least `pin_w` wide (a Via1 and its Metal1 enclosure). The router reaches them from the Metal2
track above. A bar 0.10 um off its site centre leaves the router with violations
(`tests/test_block.py`, `test_route_violations_are_reported`); how far off a bar may be and
still route, no test shows.

**Wells and implants.** NWell starts at `y_nw`, half way between track lines 5 and 6, and ends
at `nw_top`, above the VDD rail, so that it encloses an ntap strip under the rail; in a
mirrored pair the two NWells overlap across the shared rail into one well. The pSD band (P+
for the PMOS) runs from `y_nw` to `psd_top`, short of an ntap under the VDD rail. N+ is
Activ outside pSD: nSD is never drawn (KIT-FACTS). Both NWell and pSD stick out beyond the
cell's left and right edges by `nw_ext` and `psd_ext`, so that a PMOS at a cell edge keeps
NW.c / pSD.c; abutted cells' extensions overlap into one continuous band.

**Device bands.** NMOS Activ lies inside `n_lo` .. `n_hi`, PMOS Activ inside `p_lo` .. `p_hi`;
the widest single-finger transistors are the band heights in the table. Activ and GatPoly
keep `act_in` / `poly_in` from the cell's left and right edges, and non-pin Metal1 `m1_in`,
so that any two cells abut without spacing errors.

## Taps

Cells are tapless. Body ties come from the separate `ons_tap` (2 sites): a ptap strip (Activ
in its own pSD, contacted) centred under the VSS rail and an ntap strip (Activ in the NWell)
centred under the VDD rail, both strapped to the rails. Each strip runs from cell edge to
cell edge, so abutted taps form one strip, and has one contact on each site centre
(x = 0.24 + 0.48 k): the taps of two rows that share a rail may be placed one site apart
(OpenROAD's `tapcell` does so at the top and bottom rows), and their contacts then fall on the
same squares; contacts off the site centres overlapped there into bars (CntB.a1, CntB.b2). The
NWell reaches `nw_ext` beyond the cell edges, at least NW.e, so a tap at a row end keeps its
ntap enclosed. The kit's latch-up rules LU.a and
LU.b (distance from P+/N+ Activ to the nearest ntap/ptap; values at the end of the figures
block) apply: a tapless cell alone fails them (no test here runs a cell alone). The block of
`make` places `ons_tap` with `tapcell -distance 18` (`flow/block.tcl`); its kit DRC finds no
marker, and a tap that the latch-up rule needs, replaced by a filler, brings an LU marker
(`tests/test_block.py`: `test_block_signoff`, `test_drc_catches_a_needed_tap_removed`).
`tests/test_cells.py` checks every tapless cell between two `ons_tap`, as
`onslew.layout.arrays.between_taps` places them: kit DRC (`test_drc`) and kit LVS (`test_lvs`).

**The tap strip that the 5.04 um row pays for.** The tap strips sit entirely in room the
template keeps free in every cell: a ptap strip under VSS needs Activ to `tap_act_h` and pSD to
`ptap_psd_h` above y = 0, and the NMOS band starts at `n_lo` = `ptap_psd_h` + max(pSD.d, pSD.j);
an ntap strip under VDD needs Activ down to H - `tap_act_h`, and the pSD band already stops at
`psd_top` clear of it, inside the NWell that already reaches `nw_top`. So a tapped variant of
a cell is that cell plus the two strips, with nothing moved and the row not grown. The price
is the height every cell, tapped or not, keeps free under the NMOS band (`n_lo` above the VSS
rail centre) and above the PMOS band (`p_hi` .. H).

Checked on one cell only: `ons_inv_1_tapped` is `ons_inv_1` plus
`tap_strip(0, "ptap")` and `tap_strip(H, "ntap")` (`tech/make_template_doc.py`,
`tapped_inverter`). Results of `python3 tech/make_template_doc.py --check`, first written at
3070cb5 and run again in a clean clone of 4a904ab (the same three results, the figures block
and `template.png` unchanged; 32 s wall). Of the three, a test repeats only the tapped
inverter's DRC (below):

<!-- checks:begin (tech/make_template_doc.py --check) -->
- Kit DRC (full rule set, `--no_density`) of the two-row demo: 0 markers.
- Kit DRC of the tapped inverter alone (no tap cells): 0 markers.
- Kit LVS of the tapped inverter against `cells/ons_inv_1/ons_inv_1.cdl`: match.
<!-- checks:end -->

`tests/test_template.py::test_tapped_inverter_fits_the_row_drc` repeats the kit DRC of the tapped
inverter (no marker) and shows that the clearance is used: the same cell with the ptap pSD grown
by half the gap toward the NMOS gets DRC markers (the test does not check which rules). Not
checked: a tapped variant of cells other than `ons_inv_1`, and rows built only of tapped cells
in the flow.

## Regenerating

    python3 tech/make_template_doc.py          # figures block + template.png
    python3 tech/make_template_doc.py --check  # also kit DRC of the demo, kit DRC and LVS of the tapped inverter

The demo GDS goes to `build/template_doc/`; only `tech/TEMPLATE.md` and `tech/template.png`
are written in the source tree.
