# Input capacitance against a second simulation

import pytest

from askew.characterise import measure, nldm_job
from askew.ngspice import Job

AC_DECK = """* small-signal input capacitance of {cell}
.param vbias={vbias!r}
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temp}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin A 0 dc {{vbias}} ac 1
X1 {ports} {cell}
Cload {output} 0 {cload!r}
.control
ac lin 1 {frequency} {frequency}
let cin = -imag(i(vin)) / (2 * pi * {frequency})
.endc
.end
"""
STEPS = 120


def test_charge_over_swing_against_ac(session, kit, corner):
    print("inv_2, slew 0.174 ns into 46.8 fF: transient charge against the AC capacitance summed over the swing")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    load = 0.0468
    transient = {}
    for out_edge, in_edge in (("fall", "rise"), ("rise", "fall")):
        job = nldm_job(kit, typ, header, cell, "A", {}, "negative_unate", out_edge, 0.174, load)
        transient[in_edge] = measure(session.run(job), header, typ, in_edge, out_edge, job.label)[2]

    # Quasi-static charge: the AC capacitance at each bias, trapezoid over 0 to VDD
    values = []
    for step in range(STEPS + 1):
        vbias = typ.vdd * step / STEPS
        text = AC_DECK.format(cell=cell.name, vbias=vbias, section=typ.section, temp=typ.temp, vdd=typ.vdd,
                              ports=" ".join(cell.ports), output=cell.output, cload=load * header.cap_scale,
                              frequency="1e6")
        job = Job(deck="input ac", corner=corner, point=f"vbias {vbias:.3f}", family="input ac", text=text,
                  params={"vbias": vbias}, readback={"@vin[dc]": vbias})
        values.append(session.run(job)["measures"]["cin"])
    charge = sum((a + b) / 2 for a, b in zip(values, values[1:])) * typ.vdd / STEPS
    ac = charge / typ.vdd / header.cap_scale
    print(f"  transient rise {transient['rise'] * 1e3:.3f} fF, fall {transient['fall'] * 1e3:.3f} fF, "
          f"AC {ac * 1e3:.3f} fF")
    assert transient["rise"] == pytest.approx(ac, rel=0.02)
    assert transient["fall"] == pytest.approx(ac, rel=0.02)
