# Routed fixture: its cut, its nets and a garbled line

import pytest

from askew import fixtures, spef

SPEF = "tests/fixtures/mac8/mac8.spef"


def test_the_fixture_holds_the_nets_of_the_characterised_drivers():
    parsed = spef.read(SPEF)
    drivers = sorted({net.pins[net.driver].cell for net in parsed.nets.values()})
    print(f"{len(parsed.nets)} nets, driven by {', '.join(drivers)}")
    assert len(parsed.nets) == 254
    assert set(drivers) <= set(fixtures.DRIVERS)
    assert fixtures.chosen_nets(parsed) == list(parsed.nets)


def test_the_cut_keeps_a_net_as_written_and_drops_the_others():
    text = "\n".join([
        "*NAME_MAP", "*1 n1", "*2 n2", "", "*D_NET *1 0.001", "*CONN", "*I u1:Y O *D sg13g2_nand2_1", "*END", "",
        "*D_NET *2 0.002", "*CONN", "*I u2:Y O *D sg13g2_buf_1", "*END", ""])
    kept = fixtures.cut(text, {"n1"}, "made-up")
    print(kept)
    assert "*D_NET *1 0.001" in kept and "*D_NET *2" not in kept and "*1 n1" in kept and "*2 n2" in kept


def test_a_garbled_or_cut_off_net_fails_with_its_line():
    with pytest.raises(fixtures.FixtureError, match="made-up:2: garbled"):
        fixtures.cut("*NAME_MAP\n*D_NET *1\n*END\n", {"n1"}, "made-up")
    with pytest.raises(fixtures.FixtureError, match="starts at line 1 has no"):
        fixtures.cut("*D_NET *1 0.1\n*CONN\n", {"n1"}, "made-up")


def test_a_garbled_fixture_line_fails_with_its_line(tmp_path):
    lines = open(SPEF).read().splitlines()
    number = next(index for index, line in enumerate(lines) if line.startswith("*RES")) + 2
    lines[number - 1] = lines[number - 1].rsplit(" ", 1)[0] + " 12x4"
    bad = tmp_path / "bad.spef"
    bad.write_text("\n".join(lines) + "\n")
    with pytest.raises(spef.SpefError, match=f"bad.spef:{number}"):
        spef.read(bad)


def _block(name):
    """The fixture's *D_NET of a net, read with its name map by plain text rules of its own."""
    text = open(SPEF).read()
    names = dict(line.split() for line in text.split("*NAME_MAP")[1].split("*PORTS")[0].strip().splitlines())
    index = next(key for key, value in names.items() if value == name)
    block = text.split(f"*D_NET {index} ")[1].split("*END")[0]
    return block, names


def _hand_deck(kit, corner, slew, folder):
    """sg13g2_inv_2 into net _0003_ and its sg13g2_dfrbpq_1 D pin, written out line by line.

    Each capacitor of the *CAP section goes to ground at its first node, coupling capacitors too, and the
    flip-flop holds RESET_B high and CLK low with its Q on 1 fF.
    """
    from askew.characterise import OPTIONS

    block, names = _block("_0003_")
    cap, res = block.split("*CAP")[1].split("*RES")
    nodes = {}

    def node(token):
        base, _, rest = token.partition(":")
        full = names.get(base, base) + (":" + rest if rest else "")
        if full.endswith(":Y"):
            return "drv"
        if full.endswith(":D"):
            return "dpin"
        return nodes.setdefault(full, f"w{len(nodes) + 1}")

    lines = []
    for number, line in enumerate(cap.strip().splitlines(), start=1):
        fields = line.split()
        lines.append(f"C{number} {node(fields[1])} 0 {float(fields[-1]) * 1e-12!r}")
    for number, line in enumerate(res.strip().splitlines(), start=1):
        fields = line.split()
        lines.append(f"R{number} {node(fields[1])} {node(fields[2])} {float(fields[3])!r}")
    typ, header = kit.corner(corner), kit.header(corner)
    ramp = slew * 1e-9 / 0.6
    vdd = typ.vdd
    deck = f"""* inv_2 into _0003_
.lib cornerMOSlv.lib {typ.section}
.include sg13g2_stdcell.spice
.temp {typ.temp:g}
.options {OPTIONS}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin in 0 pwl(0 0 100p 0 {100e-12 + ramp!r} {vdd})
X1 drv in VDD VSS sg13g2_inv_2
{chr(10).join(lines)}
X2 q CLK_LOW dpin VDD VDD VSS sg13g2_dfrbpq_1
Vclk CLK_LOW 0 0
Cq q 0 1f
.control
set num_threads=1
tran {ramp / 2!r} 6n 0 {ramp / 2!r}
meas tran tin when v(in)={vdd / 2} rise=1
meas tran tout when v(drv)={vdd / 2} fall=1
.endc
.end
"""
    (folder / "hand.sp").write_text(deck)
    return deck


def test_a_fixture_net_in_a_direct_run_matches_a_deck_of_its_own(session, kit, corner, tmp_path):
    import os
    import re
    import shutil
    import subprocess

    from askew import cases, direct
    from askew.receivers import receivers_of
    from askew.spef import renamed_driver

    print("sg13g2_inv_2 at 0.25 ns, falling, into fixture net _0003_ and the D pin of an sg13g2_dfrbpq_1")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    net, _ = cases.load(SPEF, net="_0003_")
    net = renamed_driver(net, "drv:Y", cell.name)
    receivers = receivers_of(kit, corner, net)
    assert [(receiver.cell.name, receiver.input, receiver.state) for receiver in receivers] == [
        ("sg13g2_dfrbpq_1", "D", {"RESET_B": 1, "CLK": 0})]
    job = direct.net_job(kit, typ, header, cell, "A", {}, "negative_unate", "fall", 0.25, net, receivers, "_0003_")
    (delay, _), loads = direct.net_figures(session.run(job), header, "fall", 1)

    # The same net and receiver in a deck of the test's own, run by ngspice -b
    _hand_deck(kit, corner, 0.25, tmp_path)
    shutil.copyfile(kit.spiceinit, tmp_path / ".spiceinit")
    environment = dict(os.environ, PDK=kit.name, PDK_ROOT=str(kit.path.parent), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=environment, timeout=300)
    found = dict(re.findall(r"^(tin|tout)\s*=\s*([-+0-9.eE]+)", done.stdout, re.M))
    assert set(found) == {"tin", "tout"}, done.stdout[-2000:] + done.stderr[-2000:]
    reference = (float(found["tout"]) - float(found["tin"])) * 1e9
    print(f"  direct run {delay * 1e3:.4f} ps, the test's own deck {reference * 1e3:.4f} ps")
    assert delay == pytest.approx(reference, rel=1e-3)


def test_a_net_that_reaches_a_pin_without_a_receiver_model_is_refused(tmp_path):
    import shutil

    from askew import reduced

    print("the fixture net _0109_ reaches sg13g2_o21ai_1 pins; without its receiver file it is refused by name")
    libraries = tmp_path / "libs"
    shutil.copytree("libs/typ_1p20V_25C", libraries / "typ_1p20V_25C")
    (libraries / "typ_1p20V_25C" / "receivers" / "sg13g2_o21ai_1.lib").unlink()
    with pytest.raises(reduced.ReducedError, match=r"receiver \S+:A[12]: sg13g2_o21ai_1 pin A[12] has no receiver model"):
        reduced.prepare(SPEF, "sg13g2_xnor2_1", out=tmp_path / "out", libraries=libraries, net_name="_0109_")
