#!/usr/bin/env python3
"""Type out the small converter and the show tables that tests/test_flips.py reads."""
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
UNIT = 10e-15
NOTE = "written by tests/cases/make_flip_cases.py"
MAIN = ((8, 8), (7, 4), (6, 2), (5, 1))
SUB = ((4, 16), (3, 8), (2, 4), (1, 2), (0, 1))
TRIM = ((2, 1), (1, 0.5), (0, 0.25))
PORTS = ("TOPP TOPN SUBP SUBN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BN8 BN7 BN6 BN5 BN4 BN3 BN2 BN1 BN0 "
         "TRIM2 TRIM1 TRIM0 PRE_B2 PRE_B1 PRE_B0 TRACK_B VREF VDD VSS")


def netlist():
    lines = [f"* small converter for the flip-step tests, one capacitor a bit, {NOTE}", f".subckt cdac {PORTS}"]
    for side in "PN":
        lines += [f"X{side}M{bit} TOP{side} B{side}{bit} sky130_fd_pr__cap_mim_m3_1 w=4 l=4" for bit, _ in MAIN]
        lines.append(f"X{side}BR SUB{side} TOP{side} sky130_fd_pr__cap_mim_m3_1 w=4 l=4")
        lines += [f"X{side}S{bit} SUB{side} B{side}{bit} sky130_fd_pr__cap_mim_m3_1 w=4 l=4" for bit, _ in SUB]
        for bit, _ in TRIM:
            lines += [f"X{side}T{bit} SUB{side} T{side}{bit} sky130_fd_pr__cap_mim_m3_1 w=2 l=2",
                      f"X{side}N{bit} T{side}{bit} TRIM{bit} VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15"]
        lines += [f"C{side}TOP TOP{side} VSS 10f", f"C{side}SUB SUB{side} VSS 5f"]
    lines += [".ends cdac", "", ".subckt bootstrap_switch VIN VOUT TRACK VDD VSS",
              "XMAIN VIN GATE VOUT VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15", ".ends", "",
              ".subckt raja_bridge VDD VSS VREF INP INN",
              "XSWP INP TOPP TRACK VDD VSS bootstrap_switch", "XSWN INN TOPN TRACK VDD VSS bootstrap_switch",
              f"XDAC {PORTS} cdac", ".ends raja_bridge"]
    return "\n".join(lines) + "\n"


def table(title, names, rows):
    # ngspice prints three devices a block and cuts each name to 21 characters
    lines = [f"* {NOTE}"]
    for start in range(0, len(names), 3):
        chunk = names[start:start + 3]
        lines.append(f" {title}")
        lines.append("     device " + " ".join(f"{name[:21]:>21}" for name in chunk))
        for label, value in rows:
            lines.append(f"{label:>11} " + " ".join(f"{value(name):>21.6g}" if label != "model" else f"{value(name):>21}"
                                                     for name in chunk))
        lines.append("")
    return "\n".join(lines)


def main():
    (HERE / "flip_converter.spice").write_text(netlist())
    values = {}
    for side in "pn":
        values.update({f"c.xadc.xdac.x{side}m{bit}.c1": units * UNIT for bit, units in MAIN})
        values[f"c.xadc.xdac.x{side}br.c1"] = UNIT
        values.update({f"c.xadc.xdac.x{side}s{bit}.c1": units * UNIT for bit, units in SUB})
        values.update({f"c.xadc.xdac.x{side}t{bit}.c1": units * UNIT for bit, units in TRIM})
        values[f"c.xadc.xdac.c{side}top"] = 10e-15
        values[f"c.xadc.xdac.c{side}sub"] = 5e-15
    (HERE / "flip_capacitors.txt").write_text(
        table("Capacitor: Fixed capacitor", list(values), [("model", lambda name: "C"), ("capacitance", values.get)]))
    fets = [f"m.xadc.xdac.x{side}n{bit}.msky130_fd_pr__nfet_01v8" for side in "pn" for bit, _ in TRIM]
    fets += [f"m.xadc.{switch}.xmain.msky130_fd_pr__nfet_01v8" for switch in ("xswp", "xswn")]
    (HERE / "flip_devices.txt").write_text(
        table("BSIM4v5: Berkeley Short Channel IGFET Model-4", fets,
              [("model", lambda name: "nshort"), ("capbd", lambda name: 0.5e-15), ("capbs", lambda name: 0.5e-15)]))


if __name__ == "__main__":
    main()
