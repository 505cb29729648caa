"""The 12-track row template, computed from tech/template.yaml and the kit's rules.

Coordinates in um; origin at the cell's lower left corner (VSS rail centre line is y = 0,
VDD rail centre line is y = H). Every derived figure names the rule that sets it.
"""
from dataclasses import asdict, dataclass

from onslew.pdk.rules import down, pitch, R, snap, template_choices, up


@dataclass(frozen=True)
class Template:
    site: str
    H: float            # row height
    W: float            # site width
    tracks: int
    rail_w: float       # Metal1 rail width
    pin_w: float        # Metal1 pin bar width: Via1 plus its Metal1 enclosure on both sides
    act_in: float       # Activ inset from a cell's left/right edge (Act.b / 2)
    poly_in: float      # GatPoly inset (Gat.b / 2)
    m1_in: float        # Metal1 inset for non-pin shapes (M1.b / 2)
    tap_act_h: float    # half height of a tap Activ strip centred on a rail (Cont + Cnt.c)
    ptap_psd_h: float   # half height of the ptap pSD (pSD.c1, Cnt.g2)
    y_nw: float         # NWell lower edge = pSD lower edge
    nw_top: float       # NWell upper edge (above H: encloses the ntap, NW.e)
    psd_top: float      # pSD upper edge (clear of the ntap: pSD.d1, Cnt.g1)
    nw_ext: float       # NWell beyond the cell's left/right edge (NW.c of edge PMOS, NW.e of
                        # a tap strip that reaches the edge)
    psd_ext: float      # pSD beyond the cell's left/right edge (pSD.c of edge PMOS)
    n_lo: float         # lowest NMOS Activ edge (pSD.d / pSD.j to the tap pSD)
    n_hi: float         # highest NMOS Activ edge (NW.d / pSD.j)
    p_lo: float         # lowest PMOS Activ edge (NW.c / pSD.i)
    p_hi: float         # highest PMOS Activ edge (pSD.i / pSD.c)
    m1_lo: float        # lowest Metal1 signal edge (M1.b to the VSS rail)
    m1_hi: float        # highest Metal1 signal edge

    def x_site(self, k):
        """Centre of site k: where pin bars and Metal2 tracks sit."""
        return snap(self.W * (k + 0.5))

    def track_y(self, k):
        return snap(k * pitch("Metal1"))

    def as_dict(self):
        return asdict(self)


def build_template():
    c = template_choices()
    H = snap(c["tracks"] * pitch("Metal1"))
    W = snap(c["site_pitches"] * pitch("Metal2"))
    rail_w = c["rail_width"]
    pin_w = up(R["V1_a"] + 2 * R["V1_c"])
    act_in = up(R["Act_b"] / 2)
    tap_act_h = up(R["Cnt_a"] / 2 + R["Cnt_c"])
    ptap_psd_h = up(max(tap_act_h + R["pSD_c1"], R["Cnt_a"] / 2 + R["Cnt_g2"]))
    y_nw = snap(c["nwell_edge_pitches"] * pitch("Metal1"))
    psd_top = down(H - tap_act_h - max(R["pSD_d1"], R["Cnt_g1"] - R["Cnt_c"]))
    return Template(
        site=c["site"], H=H, W=W, tracks=c["tracks"], rail_w=rail_w, pin_w=pin_w,
        act_in=act_in, poly_in=up(R["Gat_b"] / 2), m1_in=up(R["M1_b"] / 2),
        tap_act_h=tap_act_h, ptap_psd_h=ptap_psd_h,
        y_nw=y_nw, nw_top=up(H + tap_act_h + R["NW_e"]), psd_top=psd_top,
        nw_ext=up(max(R["NW_c"] - act_in, R["NW_e"])), psd_ext=up(max(0.0, R["pSD_c"] - act_in)),
        n_lo=up(ptap_psd_h + max(R["pSD_d"], R["pSD_j"])),
        n_hi=down(y_nw - max(R["NW_d"], R["pSD_j"])),
        p_lo=up(y_nw + max(R["NW_c"], R["pSD_i"], R["pSD_c"])),
        p_hi=down(psd_top - max(R["pSD_i"], R["pSD_c"])),
        m1_lo=up(rail_w / 2 + R["M1_b"]),
        m1_hi=down(H - rail_w / 2 - R["M1_b"]),
    )


T = build_template()
