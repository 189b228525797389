"""The template obeys the rule table: bands, wells and implants are consistent, so every
cell compiled on it inherits legal well/implant edges and rows of abutting cells."""
from ugfab.stick import nm
from ugfab.tech import rules, template


def test_pitch_is_a_whole_multiple_of_the_track_pitch():
    t = template()
    assert nm(t["site"]["height"]) % 340 == 0
    assert nm(t["site"]["width"]) % nm(t["stick"]["column"]) == 0


def test_bands_sit_inside_wells_and_implants_by_the_rules():
    t, r = template(), rules()
    nw0 = nm(t["wells"]["nwell"][0])
    n0, n1 = map(nm, t["bands"]["n"])
    p0, p1 = map(nm, t["bands"]["p"])
    assert nw0 - n1 >= nm(r.ndiff_nwell_space)
    assert p0 - nw0 >= nm(r.nwell_pdiff_encl)
    core = t["implants"]["core"]
    assert nm(core["nsdm"][0][1]) - n1 >= nm(r.sdm_diff_encl)
    assert p0 - nm(core["psdm"][0][0]) >= nm(r.sdm_diff_encl)
    # diffusion of mirrored rows faces across a shared rail
    h = nm(t["site"]["height"])
    assert 2 * n0 >= nm(r.diff_space) and 2 * (h - p1) >= nm(r.diff_space)
    tap = t["implants"]["tap"]
    P0, P1 = map(nm, t["bands"]["P"])
    N0, N1 = map(nm, t["bands"]["N"])
    assert P0 - nm(tap["psdm"][0][0]) >= nm(r.sdm_diff_encl) and nm(tap["psdm"][0][1]) - P1 >= nm(r.sdm_diff_encl)
    assert N0 - nm(tap["nsdm"][1][0]) >= nm(r.sdm_diff_encl) and nm(tap["nsdm"][1][1]) - N1 >= nm(r.sdm_diff_encl)
    assert N0 - nw0 >= nm(r.nwell_ntap_encl)
    assert nw0 - P1 >= nm(r.ptap_nwell_space)


def test_gate_contact_row_clears_both_diffusions():
    t, r = template(), rules()
    g = nm(t["stick"]["rows"]["g"])
    half = nm(r.licon_size) // 2
    assert g - half - nm(t["bands"]["n"][1]) >= nm(r.pcon_diff_space)
    assert nm(t["bands"]["p"][0]) - (g + half) >= nm(r.pcon_diff_space)
    npc = list(map(nm, t["wells"]["npc"]))
    assert g - half - npc[0] >= nm(r.npc_pcon_encl) and npc[1] - (g + half) >= nm(r.npc_pcon_encl)


def test_rails_and_taps():
    t = template()
    assert t["rails"]["layer"] == "met1" and nm(t["rails"]["width"]) > 0
    assert 0 < t["taps"]["max_spacing"] < 15.0  # LU.2: n-diff within 15 um of a p-tap
