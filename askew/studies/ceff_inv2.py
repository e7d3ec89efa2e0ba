# Ceff of sg13g2_inv_2 against direct runs

import sys
import tempfile
from fractions import Fraction
from pathlib import Path
from statistics import median

from liberty.parser import parse_liberty

from .. import cases, ceff, characteristic, direct, liberty, pimodel
from ..cli import commit
from ..kit import Kit
from ..ngspice import Session, prepare_folder
from ..spef import renamed_driver

COMMAND = "python -m askew.studies.ceff_inv2"
REPORT = Path("reports/ceff_inv2.md")
CORNER = "typ_1p20V_25C"
DRIVER = "sg13g2_inv_2"
CASES = ("metal2_100um", "metal2_1mm", "metal2_3mm", "line_2kohm")
SLEWS = (0.05, 0.25, 0.9)
EDGES = (("rise", "fall"), ("fall", "rise"))


def _table(group):
    return ([float(value) for value in group.get_array("index_1")[0]],
            [float(value) for value in group.get_array("index_2")[0]], group.get_array("values").tolist())


def _receiver_table(group):
    return [float(value) for value in group.get_array("index_1")[0]], [float(value) for value in group.get_array("values")[0]]


def _linear(axis, values, x):
    index = liberty.interval(axis, x)
    share = (x - axis[index]) / (axis[index + 1] - axis[index])
    return values[index] + share * (values[index + 1] - values[index])


def study(folder):
    kit = Kit()
    corner, header = kit.corner(CORNER), kit.header(CORNER)
    cell = kit.cell(CORNER, DRIVER)
    library = parse_liberty(Path(f"libs/{CORNER}/{DRIVER}.lib").read_text()).get_group("cell", DRIVER)
    timing = library.get_group("pin", cell.output).get_groups("timing")[0]
    receiver_pin = library.get_group("pin", "A")
    session = Session(prepare_folder(Path(folder), kit), kit)
    scale = header.time_scale
    rows = []
    for out_edge, in_edge in EDGES:
        delay_table = _table(timing.get_group(f"cell_{out_edge}"))
        slew_table = _table(timing.get_group(f"{out_edge}_transition"))
        first_slews, first_values = _receiver_table(receiver_pin.get_group(f"receiver_capacitance1_{out_edge}"))
        job = characteristic.characteristic_job(kit, corner, header, cell, "A", {}, "negative_unate", out_edge)
        output = characteristic.read_characteristic(session.run(job), corner, cell, "A", {}, out_edge)
        for case in CASES:
            net, _ = cases.load(case)
            net = renamed_driver(net, f"drv:{cell.output}", DRIVER)
            for slew in SLEWS:
                print(f"{case} {out_edge} {slew} ns")

                # Receivers at receiver_capacitance1, looked up at the driver's table slew into the total
                pin_capacitance = Fraction(float(receiver_pin["capacitance"]) * header.cap_scale)
                plain = pimodel.reduce_net(net, {pin: pin_capacitance for pin in net.receivers})
                estimate = liberty.lookup(*slew_table, slew, float(plain.admittance[1]) / header.cap_scale)
                first = _linear(first_slews, first_values, estimate) * header.cap_scale
                reduction = pimodel.reduce_net(net, {pin: Fraction(first) for pin in net.receivers})

                def delay(load):
                    return liberty.lookup(*delay_table, slew, load / header.cap_scale) * scale

                def transition(load):
                    return liberty.lookup(*slew_table, slew, load / header.cap_scale) * scale

                result = ceff.effective_capacitance(output, reduction.pi, delay, transition, corner.vdd,
                                                    ceff.Thresholds())
                receivers = direct.receivers_of(kit, CORNER, net)
                full = direct.net_job(kit, corner, header, cell, "A", {}, "negative_unate", out_edge, slew, net,
                                      receivers, case)
                (target, _), _ = direct.net_figures(session.run(full), header, out_edge, len(receivers))
                total = float(reduction.pi.total) / header.cap_scale
                equivalent, tried = direct.equivalent_capacitor(session.run, kit, corner, header, cell, "A", {},
                                                                "negative_unate", out_edge, slew, target, total,
                                                                total / 2)
                rows.append({"case": case, "edge": out_edge, "slew": slew, "pi": reduction.pi,
                             "ceff": result.ceff / header.cap_scale, "match": result.delay_match,
                             "evaluations": result.evaluations, "equivalent": equivalent, "steps": len(tried),
                             "delay": result.delay / scale, "direct": target})
    return rows


def text(rows, revision):
    errors = [(row["ceff"] / row["equivalent"] - 1) * 100 for row in rows]
    delays = [(row["delay"] / row["direct"] - 1) * 100 for row in rows]
    worst = max(range(len(rows)), key=lambda index: (abs(errors[index]), index))
    worst_delay = max(range(len(rows)), key=lambda index: (abs(delays[index]), index))
    lines = [
        "# Ceff of sg13g2_inv_2 against direct runs",
        "",
        f"Generated by `{COMMAND}` at commit {revision}.",
        "",
        f"Every point drives a case at {CORNER} from sg13g2_inv_2 pin A. ASKEW's Ceff is the charge balance "
        "of the current source min(I, Idc(u)) into the pi model, with Idc from the cell's DC output "
        "characteristic and I and t0 fitted to ASKEW's own tables. The receiver, an sg13g2_inv_2, enters the "
        "pi model at its `receiver_capacitance1` for the edge, looked up at the driver's table slew into the "
        "total capacitance. The equivalent capacitor is found in ngspice by secant steps on a lumped load "
        "until the driver's 50% delay matches the direct run into the full net, with the receiver at "
        "transistor level, within 0.05%. The driver delay is ASKEW's table value at Ceff against the direct "
        "run. This is one driver at one corner, not the Ceff gate, which is not built yet.",
        "",
        f"Over {len(rows)} points the Ceff error is {min(errors):+.2f}% to {max(errors):+.2f}% (median "
        f"{median(errors):+.2f}%, worst {rows[worst]['case']} {rows[worst]['edge']} at {rows[worst]['slew']:g} ns), "
        f"and the driver delay error is {min(delays):+.2f}% to {max(delays):+.2f}% (worst "
        f"{rows[worst_delay]['case']} {rows[worst_delay]['edge']} at {rows[worst_delay]['slew']:g} ns).",
        "",
        "| case | output edge | input slew (ns) | Ceff (fF) | delay match (fF) | Brent evaluations "
        "| equivalent C (fF) | secant steps | Ceff error | driver delay (ps) | direct (ps) | delay error |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row, error, delay_error in zip(rows, errors, delays):
        match = f"{row['match'] * 1e15:.2f}" if row["match"] is not None else "miss"
        lines.append(f"| {row['case']} | {row['edge']} | {row['slew']:g} | {row['ceff'] * 1e3:.2f} | {match} | "
                     f"{row['evaluations']} | {row['equivalent'] * 1e3:.2f} | {row['steps']} | {error:+.2f}% | "
                     f"{row['delay'] * 1e3:.2f} | {row['direct'] * 1e3:.2f} | {delay_error:+.2f}% |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    revision = commit()
    with tempfile.TemporaryDirectory() as folder:
        rows = study(folder)
    REPORT.write_text(text(rows, revision))
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
