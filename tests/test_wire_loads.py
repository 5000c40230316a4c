"""The layout step's stand-in: every net in blocks/ carries a wire load that follows wire_scale.

On ASAP7 nothing analog is drawn; the layout step is every net's wire load doubled (wire_scale = 2, the
architecture's order of work, step 3). That holds only if each net has a capacitor to a rail whose value carries the
factor wire_cap*wire_scale*cap_scale; signoff does not check it. This test reads every leaf and level in blocks/,
and lists each subcircuit's net that has no such load. Ports are loaded by the level that joins them (the level
holds the load of each net it makes between instances); the lane's top-level ports are loaded by the bench that
drives them (pads, clock inputs, control codes), so they are out of this list. Each exception below says why.
"""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "blocks"
WIRE = re.compile(r"wire_cap\s*\*\s*wire_scale\s*\*\s*cap_scale")
RAILS = {"0", "vdd", "vss", "gnd"}

# Nets that carry no wire load on purpose: (subcircuit, net) -> the reason.
EXCEPTIONS = {}


def logical_lines(text):
    """Netlist lines with '+' continuations joined, '*' comment lines dropped and '$' comments cut."""
    out = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            out.append(line.strip())
    return out


def node_count(kind, words):
    """How many of an instance line's words after its name are nodes."""
    if kind == "n":  # the kit's BSIM-CMG devices: drain gate source bulk
        return 4
    if kind in "rclvib":
        return 2
    if kind in "eg":
        return 4 if not re.search(r"\b(vcvs|vccs|poly|value|table)\b", " ".join(words), re.I) else 2
    if kind == "s":  # voltage-controlled switch: n+ n- nc+ nc-
        return 4
    if kind == "x":
        return len([w for w in words if "=" not in w]) - 1
    raise ValueError(f"an instance kind this test does not read: {kind!r} in {' '.join(words)}")


def subcircuits(text):
    """{name: (ports, [(instance, kind, nodes, value words)])} of one file."""
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            cells[name] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            name = None
        elif name is not None and not head.startswith("."):
            n = node_count(head[0], words[1:])
            cells[name][1].append((head, head[0], [w.lower() for w in words[1:1 + n]], words[1 + n:]))
    return cells


def unloaded(cells):
    """[(subcircuit, net)] of every internal net with no capacitor to a rail carrying the wire factor."""
    missing = []
    for name, (ports, devices) in cells.items():
        nets, loaded = set(), set()
        for _, kind, nodes, rest in devices:
            nets.update(nodes)
            if kind == "c" and (set(nodes) & RAILS) and WIRE.search(" ".join(rest)):
                loaded.update(set(nodes) - RAILS)
        for net in sorted(nets - RAILS - set(ports) - loaded):
            missing.append((name, net))
    return missing


def all_cells():
    cells = {}
    for path in sorted(BLOCKS.glob("*.sp")):
        for name, cell in subcircuits(path.read_text()).items():
            cells[name] = cell
    return cells


def test_reader_sees_the_blocks():
    """The reader finds every leaf and level, and a net that is plainly loaded counts as loaded."""
    cells = all_cells()
    for leaf in ("rx_term", "ctle_stage", "gain_buf", "slicer", "trim_dac", "thresh_dac", "pi", "div2",
                 "deser_1to2", "retime_latch", "bias", "deser_1to8", "rx_lane"):
        assert leaf in cells, f"blocks/ has no subcircuit {leaf}"
    probe = subcircuits(".subckt probe a b vdd vss\nNm1 x a vss vss nmos_lvt nfin=1\nNm2 y b x vss nmos_lvt nfin=1\n"
                        "Cw_x x vss {wire_cap*wire_scale*cap_scale}\nC2 y vss 1f\n.ends probe\n")
    assert unloaded(probe) == [("probe", "y")]


def test_every_net_carries_the_wire_scale():
    cells = all_cells()
    missing = [(c, n) for c, n in unloaded(cells) if (c, n) not in EXCEPTIONS]
    stale = [key for key in EXCEPTIONS if key not in set(unloaded(cells))]
    listing = "\n".join(f"  {c}: {n}" for c, n in missing)
    print(f"\nnets without {{wire_cap*wire_scale*cap_scale}}: {len(missing)} (exceptions with reasons: "
          f"{len(EXCEPTIONS)})" + (f"\n{listing}" if listing else ""))
    for (c, n), why in EXCEPTIONS.items():
        print(f"  exception {c}: {n}: {why}")
    assert not stale, f"exceptions for nets that are loaded or gone: {stale}"
    assert not missing, f"{len(missing)} nets carry no wire load:\n{listing}"
