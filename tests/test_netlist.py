"""The hdl21 schematics as netgen and ngspice read them: every device card in the kit's own
form (`x.. d g s b sky130_fd_pr__.. w=.. l=..`, plain microns, no `mult`), cfg_latch's
six devices as designed, the one fix-up of sky130-hdl21's output (`netlist._kit_cards`)
shown at work and shown to be needed, and `spice_with_width` changing one device only."""
import re

import pytest

from ugfab import lvs, netlist
from ugfab.kit import UgfabError

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"
SIZE = {NFET: (0.65, 0.15), PFET: (1.0, 0.15)}

# (name, d, g, s, b, model, w, l) of every device, per cell
DEVICES = {
    "tgmux2": {
        ("n0", "D0", "SB", "Z", "VNB", NFET, 0.65, 0.15),
        ("n1", "D1", "S", "Z", "VNB", NFET, 0.65, 0.15),
        ("p0", "D0", "S", "Z", "VPB", PFET, 1.0, 0.15),
        ("p1", "D1", "SB", "Z", "VPB", PFET, 1.0, 0.15),
    },
    "cfg_latch": {
        ("npd", "D", "WE", "Q", "VNB", NFET, 0.65, 0.15),
        ("npdb", "DB", "WE", "QB", "VNB", NFET, 0.65, 0.15),
        ("nq", "Q", "QB", "VGND", "VNB", NFET, 0.65, 0.15),
        ("nqb", "QB", "Q", "VGND", "VNB", NFET, 0.65, 0.15),
        ("pq", "Q", "QB", "VPWR", "VPB", PFET, 1.0, 0.15),
        ("pqb", "QB", "Q", "VPWR", "VPB", PFET, 1.0, 0.15),
    },
    "tap": set(),
}

CARD = re.compile(r"^x(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\d+\.\d+) l=(\d+\.\d+)$")

# sky130-hdl21 7.0.0's own form of one device, as hdl21 netlists it
RAW = """\
xn0
+ D0 SB Z VNB 
+ sky130_fd_pr__nfet_01v8
+ w='0.65' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' As='int((nf+2)/2) * w/nf * 0.29' \
pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' \
nrs='0.29 / w' sa='0' sb='0' sd='0' mult='1' m='1' 
"""


def devices(text: str) -> dict[str, set]:
    """Every device card of every subckt, parsed; a card of any other form fails here."""
    out, cell = {}, None
    for line in text.splitlines():
        if line.upper().startswith(".SUBCKT"):
            cell = line.split()[1]
            out[cell] = set()
        elif line.lower().startswith("x"):
            m = CARD.match(line)
            assert m, f"{cell}: device card not in the kit's form: {line!r}"
            out[cell].add(m.groups()[:6] + (float(m[7]), float(m[8])))
    return out


@pytest.mark.parametrize("view", ["spice", "cdl"])
def test_every_card_is_the_kit_form(view):
    text = getattr(netlist, view)()
    assert set(netlist.CELLS) == set(DEVICES)
    assert "mult" not in text and "'" not in text, text
    got = devices(text)
    assert got == DEVICES
    for cell, devs in got.items():
        for d in devs:
            assert d[5] in (NFET, PFET)
            assert d[6:] == SIZE[d[5]], (cell, d)


def test_tgmux2_and_tap_read_as_before():
    # the hand-declared devices wrote exactly this; LVS and the benches read it
    assert netlist.spice(["tgmux2", "tap"]) == (
        ".SUBCKT tgmux2 D0 D1 S SB Z VGND VNB VPB VPWR\n"
        "xn0 D0 SB Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "xn1 D1 S Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
        "xp0 D0 S Z VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n"
        "xp1 D1 SB Z VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15\n"
        ".ENDS\n"
        ".SUBCKT tap VGND VPWR\n"
        ".ENDS\n")


def test_cfg_latch_ports_and_devices():
    cdl = netlist.cdl(["cfg_latch"])
    assert ".SUBCKT cfg_latch D DB WE Q QB VGND VNB VPB VPWR\n" in cdl
    assert "*.PININFO D:I DB:I WE:I Q:O QB:O VGND:B VNB:B VPB:B VPWR:B\n" in cdl
    assert devices(cdl) == {"cfg_latch": DEVICES["cfg_latch"]}
    assert netlist.module("cfg_latch") is netlist.cfg_latch
    assert "WE" in netlist.DOCS["cfg_latch"] and "tgmux2" in netlist.DOCS["cfg_latch"]


def test_devices_are_sky130_hdl21s():
    import sky130_hdl21.primitives as prims
    for cell in ("tgmux2", "cfg_latch"):
        for inst in netlist.module(cell).instances.values():
            assert inst.of.module in (prims.NMOS_1p8V_STD, prims.PMOS_1p8V_HIGH)
            assert isinstance(inst.of.params, prims.MosParams)


# ---------------------------------------------------------------- the one fix-up

def test_fixup_rewrites_sky130_hdl21s_form():
    assert netlist._kit_cards(RAW) == "xn0 D0 SB Z VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"


@pytest.mark.parametrize("raw, want", [
    ("w='0.65u' l='0.15u'", "w=0.65 l=0.15"),     # hdl21's micro prefix: metres, not um
    ("w='650m' l='150m'", "w=0.65 l=0.15"),       # sky130-hdl21's own default sizes
    ("w='6.5e-07' l='1.5e-07'", "w=0.65 l=0.15"),
    ("w='1' l='0.15' m='2' nf='2'", "w=1.0 l=0.15 m=2 nf=2"),
])
def test_fixup_writes_plain_microns_and_keeps_m(raw, want):
    card = RAW.replace("w='0.65' l='0.15'", raw).replace(" nf='1'", "").replace(" m='1'", "")
    assert netlist._kit_cards(card).endswith(f"sky130_fd_pr__nfet_01v8 {want}\n")


@pytest.mark.parametrize("edit", [("mult='1'", "mult='2'"), ("sa='0'", "sa='0.1'"),
                                  ("nrd='0.29 / w'", "nrd='1'"), ("w='0.65'", "w='wn'")])
def test_fixup_refuses_what_it_would_lose(edit):
    with pytest.raises(UgfabError):
        netlist._kit_cards(RAW.replace(*edit))


def test_netlisting_without_the_fixup_writes_the_misread_form(monkeypatch):
    raw = netlist._hdl21_spice()
    assert netlist._kit_cards(raw) == netlist.spice()
    monkeypatch.setattr(netlist, "_kit_cards", lambda text: text)
    unfixed = netlist.spice()
    for misread in ("mult='1'", "w/nf + 0.29", "nrd='0.29 / w'", "w='0.65'", "\n+ "):
        assert misread in unfixed, misread
    with pytest.raises(AssertionError):
        devices(unfixed)


def test_netgen_reads_every_card_without_complaint(kit, tmp_path):
    """netgen, the schematic against a copy of itself: the fixed form matches with no
    complaint about a parameter; sky130-hdl21's raw form draws them by the dozen."""
    fixed = netlist.write(tmp_path / "a.spice", netlist.spice())
    copy = netlist.write(tmp_path / "b.spice", netlist.spice())
    raw = netlist.write(tmp_path / "raw.spice", netlist._hdl21_spice())
    for cell in ("tgmux2", "cfg_latch"):
        res = lvs.lvs(fixed, copy, cell, tmp_path / cell)
        assert res.ok, res.why
        assert "is not a parameter" not in (tmp_path / cell / f"lvs_{cell}.log").read_text()
        lvs.lvs(raw, copy, cell, tmp_path / f"raw_{cell}")
        log = (tmp_path / f"raw_{cell}" / f"lvs_{cell}.log").read_text()
        assert log.count("is not a parameter") >= 20 * len(DEVICES[cell])


# ---------------------------------------------------------------- one device resized

def test_spice_with_width_changes_one_device():
    drawn = netlist.spice(["cfg_latch"])
    wide = netlist.spice_with_width("cfg_latch", "pq", 2.5)
    changed = set(wide.splitlines()) ^ set(drawn.splitlines())
    assert changed == {"xpq Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15",
                       "xpq Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2.5 l=0.15"}
    assert len(wide.splitlines()) == len(drawn.splitlines())
    assert netlist.spice(["cfg_latch"]) == drawn    # the cell itself is left as drawn
    with pytest.raises(UgfabError):
        netlist.spice_with_width("cfg_latch", "nope", 2.5)
