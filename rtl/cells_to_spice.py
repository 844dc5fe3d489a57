#!/usr/bin/env python3
"""Turn the Yosys JSON netlist of vco_band_search into a subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import json
import re
import sys
from collections import Counter
from pathlib import Path

TOP = "vco_band_search"
SUBCKT = "vco_band_search_cells"

# Cell types that rtl/synth_cells.tcl allows. signoff/vco.toml lists the ones that it places now;
# buf_1 is allowed but not placed, and would need an entry there if it appeared.
KNOWN_CELLS = (
    "sky130_fd_sc_hd__inv_1",
    "sky130_fd_sc_hd__buf_1",
    "sky130_fd_sc_hd__nand2_1",
    "sky130_fd_sc_hd__nor2_1",
    "sky130_fd_sc_hd__a21oi_1",
    "sky130_fd_sc_hd__o21ai_1",
    "sky130_fd_sc_hd__mux2_1",
    "sky130_fd_sc_hd__xor2_1",
    "sky130_fd_sc_hd__xnor2_1",
    "sky130_fd_sc_hd__dfrtp_1",
    "sky130_fd_sc_hd__dfstp_1",
)

POWER_PINS = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}

# Macro pins in subcircuit order, with the RTL port bit behind each
PINS = (
    ("vdd", None),
    ("vss", None),
    ("ref_clk", ("ref_clk", 0)),
    ("rst_n", ("rst_n", 0)),
    ("pd", ("pd", 0)),
    ("clk_vco", ("clk_vco", 0)),
    ("band_ovr", ("band_ovr", 0)),
    ("band_in0", ("band_in", 0)),
    ("band_in1", ("band_in", 1)),
    ("band_in2", ("band_in", 2)),
    ("band0", ("band", 0)),
    ("band1", ("band", 1)),
    ("band2", ("band", 2)),
    ("done", ("done", 0)),
    ("band_err", ("band_err", 0)),
)


class NetlistError(Exception):
    pass


def read_cell_pins(kit_spice, cell_types):
    pins = {}
    with open(kit_spice) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1] in cell_types:
                pins[fields[1]] = fields[2:]
    missing = sorted(set(cell_types) - set(pins))
    if missing:
        raise NetlistError(f"no .subckt in {kit_spice} for {', '.join(missing)}")
    return pins


def net_names(module):
    # Top-level pins take their macro names, other bits the shortest visible Yosys name
    names = {}
    port_bits = {}
    for pin, source in PINS:
        if source is None:
            continue
        port, index = source
        if port not in module["ports"]:
            raise NetlistError(f"port {port} missing from the netlist")
        bits = module["ports"][port]["bits"]
        if index >= len(bits):
            raise NetlistError(f"port {port} has no bit {index}")
        bit = bits[index]
        if not isinstance(bit, int):
            raise NetlistError(f"port {port}[{index}] is tied to constant {bit}")
        if bit in names:
            raise NetlistError(f"ports {names[bit]} and {pin} share one net")
        names[bit] = pin
        port_bits[(port, index)] = bit

    expected = {source for _, source in PINS if source is not None}
    for port, info in module["ports"].items():
        for index in range(len(info["bits"])):
            if (port, index) not in expected:
                raise NetlistError(f"unknown port {port}[{index}]")

    candidates = {}
    for name, info in module["netnames"].items():
        if info.get("hide_name"):
            continue
        for index, bit in enumerate(info["bits"]):
            if not isinstance(bit, int) or bit in names:
                continue
            label = name if len(info["bits"]) == 1 else f"{name}_{index}"
            label = re.sub(r"[^A-Za-z0-9_]", "_", label)
            if bit not in candidates or len(label) < len(candidates[bit]):
                candidates[bit] = label
    used = set(names.values())
    for bit, label in candidates.items():
        if label in used:
            label = f"{label}_n{bit}"
        names[bit] = label
        used.add(label)
    return names


def convert(netlist_json, kit_spice):
    with open(netlist_json) as handle:
        design = json.load(handle)
    if TOP not in design.get("modules", {}):
        raise NetlistError(f"module {TOP} not in {netlist_json}")
    module = design["modules"][TOP]
    cells = module.get("cells", {})
    if not cells:
        raise NetlistError("netlist has no cells")

    types = Counter(cell["type"] for cell in cells.values())
    unknown = sorted(set(types) - set(KNOWN_CELLS))
    if unknown:
        raise NetlistError(f"unknown cell types: {', '.join(unknown)}")

    cell_pins = read_cell_pins(kit_spice, sorted(types))
    names = net_names(module)

    def net(bit):
        if bit == "0":
            return "vss"
        if bit == "1":
            return "vdd"
        if not isinstance(bit, int):
            raise NetlistError(f"undriven or unknown bit {bit!r}")
        return names.get(bit, f"n{bit}")

    lines = []
    for index, (name, cell) in enumerate(sorted(cells.items(), key=lambda item: item[0])):
        pins = cell_pins[cell["type"]]
        connections = cell["connections"]
        extra = sorted(set(connections) - set(pins))
        if extra:
            raise NetlistError(f"{cell['type']} has no pin {', '.join(extra)}")
        nodes = []
        for pin in pins:
            if pin in POWER_PINS:
                nodes.append(POWER_PINS[pin])
                continue
            if pin not in connections or len(connections[pin]) != 1:
                raise NetlistError(f"{cell['type']} pin {pin} is not connected to one bit")
            nodes.append(net(connections[pin][0]))
        lines.append(f"x{index} {' '.join(nodes)} {cell['type']}")

    return lines, types


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_json netlist")
    parser.add_argument("output", help="SPICE subcircuit to write")
    parser.add_argument("--kit-spice", help="the kit's cell SPICE (default: under PDK_ROOT)")
    args = parser.parse_args()
    if args.kit_spice is None:
        if "PDK_ROOT" not in os.environ:
            print("cells_to_spice: PDK_ROOT is not set", file=sys.stderr)
            return 1
        args.kit_spice = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

    try:
        lines, types = convert(args.netlist, args.kit_spice)
    except (NetlistError, OSError, KeyError, ValueError) as error:
        print(f"cells_to_spice: {error}", file=sys.stderr)
        return 1

    pins = " ".join(pin for pin, _ in PINS)
    text = [
        f"* Generated by rtl/cells_to_spice.py from {Path(args.netlist).name}, written by rtl/synth_cells.tcl. Do not edit.",
        f"* Cells are the PDK's sky130_fd_sc_hd subcircuits and must be included by the deck.",
        "",
        f".subckt {SUBCKT} {pins}",
        *lines,
        f".ends {SUBCKT}",
        "",
    ]
    Path(args.output).write_text("\n".join(text))

    for cell_type, count in sorted(types.items()):
        print(f"{cell_type} {count}")
    print(f"{sum(types.values())} cells, {len(types)} types written to {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
