"""The bench-only copy of the top level must stay the top level, apart from its break and ammeters."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# what the copy changes: the amplifier output apart from g, ammeters into na and top, and vcas
# behind an inductor with a shunt capacitor
OPEN_NETS = {"gamp": "g", "na_m1": "na", "top_m3": "top", "vcas_amp": "vcas"}
ADDED = ("Vm", "Lquiet", "Cquiet")


def body(path):
    joined = []
    for line in path.read_text().splitlines():
        line = line.split(" $ ", 1)[0].strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line:
            joined.append(line)
    return [line.split() for line in joined if not line.startswith(("*", ".subckt", ".ends"))]


def test_open_copy_follows_top():
    top = body(ROOT / "ip" / "gruref.sp")
    copy = [[OPEN_NETS.get(word, word) for word in line]
            for line in body(ROOT / "benches" / "gruref_open.sp") if not line[0].startswith(ADDED)]
    assert copy == top


def test_open_copy_has_its_ammeters():
    ammeters = [line for line in body(ROOT / "benches" / "gruref_open.sp") if line[0].startswith("Vm")]
    assert ammeters == [["Vm1", "na_m1", "na", "0"], ["Vm3", "top_m3", "top", "0"]]


def test_open_copy_can_hold_vcas_quiet():
    quiet = [line for line in body(ROOT / "benches" / "gruref_open.sp") if line[0].startswith(("Lquiet", "Cquiet"))]
    assert quiet == [["Lquiet", "vcas_amp", "vcas", "1n"], ["Cquiet", "vcas", "vss", "1e-18"]]
