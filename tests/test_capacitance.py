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


INTEGRATOR_DECK = """* receiver capacitance of {cell} pin A by an integrator in the circuit
.lib cornerMOSlv.lib {section}
.include sg13g2_stdcell.spice
.temp {temp}
.options {options}
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vin in 0 pwl(0 {start} {delay!r} {start} {end_time!r} {end})
Vsense in A 0
* The input charge builds up on a 1 pF capacitor, so its voltage reads in picocoulombs; .ic holds the node at
* the operating point, which it has no other DC path to
Bcharge 0 charge I=i(Vsense)
Ccharge charge 0 1p
.ic v(charge)=0
X1 {ports} {cell}
Cload {output} 0 {cload!r}
.control
set num_threads=1
tran {step!r} {stop!r} 0 {step!r}
meas tran qmid find v(charge) when v(A)={middle} {edge}=1
meas tran qend find v(charge) at={final!r}
.endc
.end
"""


@pytest.mark.parametrize("in_edge", ["rise", "fall"])
def test_receiver_capacitance_against_an_integrator(session, kit, corner, in_edge):
    from askew.characterise import OPTIONS, RAMP_DELAY, receiver_halves

    print(f"inv_2 pin A, {in_edge} input, slew 0.174 ns into 1 fF: ASKEW's charge split against a circuit integrator")
    typ, header = kit.corner(corner), kit.header(corner)
    cell = kit.cell(corner, "sg13g2_inv_2")
    out_edge = "fall" if in_edge == "rise" else "rise"
    job = nldm_job(kit, typ, header, cell, "A", {}, "negative_unate", out_edge, 0.174, 0.001)
    askew = receiver_halves(session.run(job), header, typ, in_edge, job.label)

    tramp = header.ramp_time(0.174, in_edge) * header.time_scale
    stop = RAMP_DELAY + tramp + 2e-9
    start, end = (0.0, typ.vdd) if in_edge == "rise" else (typ.vdd, 0.0)
    text = INTEGRATOR_DECK.format(cell=cell.name, section=typ.section, temp=typ.temp, options=OPTIONS, vdd=typ.vdd,
                                  start=start, end=end, delay=RAMP_DELAY, end_time=RAMP_DELAY + tramp,
                                  ports=" ".join(cell.ports), output=cell.output, cload=0.001 * header.cap_scale,
                                  step=tramp / 2, stop=stop, middle=typ.vdd / 2, edge=in_edge, final=stop * 0.9999)
    from askew.ngspice import Job
    values = session.run(Job(deck="receiver integrator", corner=corner, point=f"A {in_edge}",
                             family=f"receiver integrator {in_edge}", text=text))["measures"]
    half = typ.vdd / 2 * header.cap_scale
    sign = 1 if in_edge == "rise" else -1
    picocoulomb = 1e-12
    second = (sign * values["qmid"] * picocoulomb / half, sign * (values["qend"] - values["qmid"]) * picocoulomb / half)
    print(f"  ASKEW {askew[0] * 1e3:.4f} and {askew[1] * 1e3:.4f} fF, integrator {second[0] * 1e3:.4f} and "
          f"{second[1] * 1e3:.4f} fF")
    # Rise and fall of the first half differ by 4% here, so 0.2% tells a swapped edge too
    assert askew[0] == pytest.approx(second[0], rel=0.002)
    assert askew[1] == pytest.approx(second[1], rel=0.002)
    # The two halves differ by far more than the tolerance, so a swap of them would fail
    assert abs(askew[1] - askew[0]) > 0.1 * askew[0]
