"""bf33 row template."""

from dataclasses import dataclass, fields, replace

from bide.tech import RULES, METAL1_PITCH, METAL2_PITCH


class TemplateError(ValueError):
    pass


@dataclass(frozen=True)
class Template:
    site_width: int = 480
    height: int = 6300
    rail_width: int = 440
    n_activ_low: int = 400
    n_activ_high: int = 1900
    well_edge: int = 2520
    psd_edge: int = 2520
    p_activ_low: int = 3140
    p_activ_high: int = 5680
    side_margin: int = 155
    track_offset: int = 240
    tap_sites: int = 4
    tap_pitch_max: int = 30000

    @property
    def max_wn(self):
        return self.n_activ_high - self.n_activ_low

    @property
    def max_wp(self):
        return self.p_activ_high - self.p_activ_low

    @property
    def tap_width(self):
        return self.tap_sites * self.site_width

    def tracks(self, width):
        """x of every Metal2 track that lies inside a cell of this width."""
        return list(range(self.track_offset, width, self.site_width))

    def with_values(self, **values):
        return replace(self, **values)


def check(template, rules=RULES):
    """Raise TemplateError naming the first rule that the template breaks."""
    t = template
    problems = []

    def need(ok, rule, text):
        if not ok:
            problems.append(f"{rule}: {text}")

    need(t.site_width == METAL2_PITCH, "site", f"site width {t.site_width} is not the Metal2 pitch {METAL2_PITCH}")
    need(t.height % METAL1_PITCH == 0, "site", f"height {t.height} is not a whole number of Metal1 tracks")
    need(t.n_activ_low >= rules["TGO.a"], "TGO.a", f"n Activ {t.n_activ_low} from the cell edge")
    need(t.well_edge - t.n_activ_high >= rules["NW.d1"], "NW.d1", "NWell too near n Activ")
    need(t.p_activ_low - t.well_edge >= rules["NW.c1"], "NW.c1", "NWell enclosure of p Activ below")
    need(t.height - t.p_activ_high >= rules["NW.c1"], "NW.c1", "NWell enclosure of p Activ at the cell top")
    need(t.height - t.p_activ_high >= rules["TGO.a"], "TGO.a", "p Activ from the cell top")
    need(t.psd_edge - t.n_activ_high >= rules["pSD.j1"], "pSD.j1", "pSD too near the NFET gates")
    need(t.p_activ_low - t.psd_edge >= rules["pSD.i1"], "pSD.i1", "pSD enclosure of the PFET gates")
    need(t.well_edge >= t.psd_edge, "pSD.d1", "pSD below the NWell edge")
    need(2 * t.side_margin >= rules["Act.b"], "Act.b", "Activ of abutted cells too close")
    need(t.max_wn >= rules["Act.a"], "Act.a", "no room for n Activ")
    need(t.max_wp >= rules["Act.a"], "Act.a", "no room for p Activ")
    need(t.tap_pitch_max // 2 <= rules["LU.a"], "LU.a", f"taps {t.tap_pitch_max} apart leave p Activ too far from a tie")
    need(t.tap_pitch_max // 2 <= rules["LU.b"], "LU.b", f"taps {t.tap_pitch_max} apart leave n Activ too far from a tie")
    need(t.track_offset * 2 == t.site_width, "site", "Metal2 tracks are not centred on the sites")

    if problems:
        raise TemplateError("; ".join(problems))
    return t


ROW = check(Template())
