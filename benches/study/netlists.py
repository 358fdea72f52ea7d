# ----------------------------------------------------------------------------
# netlists.py   probed copies of the extracted brokaw netlist
# ----------------------------------------------------------------------------

import pathlib
import sys

SUPPLIES = ("vdd", "vss")


def _net(name):
    # extracted pieces of one net carry a "__" suffix
    return name.split("__")[0].lower()


def _break_base(lines):
    # Tian probe between the divider tap and the HBT bases: the one element
    # on net b that is not an HBT moves to the new port BD
    moved = [index for index, line in enumerate(lines)
             if " b " in f" {line} " and "npn13g2" not in line.lower()
             and not line.startswith((".", "*"))]
    if len(moved) != 1:
        sys.exit(f"expected one non-HBT element on net b, found {len(moved)}")
    fields = lines[moved[0]].split()
    fields = [fields[0], *("bd" if field == "b" else field for field in fields[1:])]
    out = list(lines)
    out[moved[0]] = " ".join(fields)
    header = next(index for index, line in enumerate(out) if line.lower().startswith(".subckt brokaw "))
    out[header] += " BD B"
    return out, fields[0]


def _bias_from_vref(lines):
    # MNB's source leaves VSENSE for VREF, so that a probe between VREF and
    # VSENSE breaks the divider path alone
    moved = [index for index, line in enumerate(lines)
             if "sg13_hv_nmos" in line and _net(line.split()[3]) == "vsense"]
    if len(moved) != 1:
        sys.exit(f"expected one MOS source on VSENSE, found {len(moved)}")
    fields = lines[moved[0]].split()
    fields[3] = "VREF"
    out = list(lines)
    out[moved[0]] = " ".join(fields)
    return out, fields[0]


def _split_leakage(lines):
    # Zero-volt sources in the substrate of QA and QB and in the bulk of
    # every MOS that is not a dummy. MOS devices are grouped by the net of
    # their drain, or of their source where the drain is on a supply, and
    # each group's source goes to the VSS or VDD port, not to the extracted
    # piece of the bulk wiring.
    out = []
    sources = {}
    for line in lines:
        fields = line.split()
        params = [field for field in fields if "=" in field]
        nodes = [field for field in fields[1:] if "=" not in field][:-1]
        kind = next((field for field in fields[1:] if "=" not in field and field.lower() in
                     ("npn13g2", "sg13_hv_nmos", "sg13_hv_pmos")), "")
        if kind == "npn13g2" and _net(nodes[0]) in ("ca", "cb"):
            node = f"sub_{_net(nodes[0])}"
            sources[f"Vsub_{_net(nodes[0])}"] = (node, "VSS")
            nodes[3] = node
            line = " ".join([fields[0], *nodes, kind, *params])
        elif kind.startswith("sg13_hv_"):
            nets = [_net(node) for node in nodes]
            if not all(net in SUPPLIES for net in nets):
                side = "n" if kind.endswith("nmos") else "p"
                group = nets[0] if nets[0] not in SUPPLIES else nets[2]
                node = f"bulk_{group}_{side}"
                sources[f"Vbulk_{group}_{side}"] = (node, "VSS" if side == "n" else "VDD")
                nodes[3] = node
                line = " ".join([fields[0], *nodes, kind, *params])
        out.append(line)

    # Substrate current of QA and QB fed back into its collector, scaled
    # by leak_comp (0 leaves the cell as extracted)
    added = [f"{name} {plus} {minus} 0" for name, (plus, minus) in sorted(sources.items())]
    added += ["Fcomp_ca VDD ca Vsub_ca {leak_comp}",
              "Fcomp_cb VDD cb Vsub_cb {leak_comp}"]
    end = next(index for index, line in enumerate(out) if line.lower().startswith(".ends brokaw"))
    return out[:end] + added + out[end:], sorted(sources)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: python3 netlists.py CELLS.spice [FOLDER]")
    source = pathlib.Path(sys.argv[1])
    folder = pathlib.Path(sys.argv[2]) if len(sys.argv) == 3 else pathlib.Path(__file__).parent / "netlist"
    folder.mkdir(parents=True, exist_ok=True)
    lines = source.read_text().splitlines()

    (folder / "cells.spice").write_text("\n".join(lines) + "\n")

    probed, element = _break_base(lines)
    (folder / "cells_bprobe.spice").write_text("\n".join(probed) + "\n")
    print(f"cells_bprobe.spice: {element} moved from b to bd")

    biased, element = _bias_from_vref(lines)
    (folder / "cells_vcref.spice").write_text("\n".join(biased) + "\n")
    print(f"cells_vcref.spice: source of {element} moved from VSENSE to VREF")

    split, names = _split_leakage(lines)
    (folder / "cells_leak.spice").write_text("\n".join(split) + "\n")
    print("cells_leak.spice: " + " ".join(names))


if __name__ == "__main__":
    main()
