import argparse
import glob
import os
import re
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


DEVICE = "npn13g2"

# subcircuits that the kit's model libraries define, which a netlist uses without defining them
KIT_SUBCIRCUITS = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv", "diodevdd_4kv",
    "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2", "nmoscl_4", "npn13g2",
    "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t", "ntap1", "pnpmpa", "ptap1", "rhigh",
    "rparasitic", "rppd", "rsil", "schottky_nbl1", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_hv_svaricap",
    "sg13_lv_nmos", "sg13_lv_pmos",
}


def spice_lines(path, seen=()):
    """The logical lines of a netlist with its project includes read in, comments and continuations folded."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    lines = []
    for raw in text.lower().split("\n"):
        line = re.sub(r"\s(;|\$ ).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    result = []
    for line in lines:
        match = re.match(r"\.inc\w*\s+['\"]?([^'\"\s]+)", line)
        if match:
            other = Path(os.path.expandvars(match[1]))
            other = other if other.is_absolute() else path.parent / other
            if other.resolve() not in seen:
                result += spice_lines(other, (*seen, path.resolve()))
        elif not line.startswith(".lib"):
            result.append(line)
    return result


def read_netlist(path):
    """Subcircuits as {name: (ports, instances)}, the top level as instances; an instance is (name, nodes, model)."""
    subcircuits, top, inside = {}, [], None
    for line in spice_lines(path):
        words = [word for word in re.sub(r"\s*=\s*", "=", line).split() if word != "params:"]
        if words[0] == ".subckt":
            inside = (words[1], [word for word in words[2:] if "=" not in word], [])
            continue
        if words[0] == ".ends":
            if inside is None:
                raise MeasureError(f"{path}: .ends without .subckt")
            subcircuits[inside[0]] = (inside[1], inside[2])
            inside = None
            continue
        if words[0].startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise MeasureError(f"{path}: cannot read the instance '{line}'")
            (inside[2] if inside else top).append((words[0], plain[:-1], plain[-1]))
    if inside is not None:
        raise MeasureError(f"{path}: .subckt {inside[0]} has no .ends")
    return subcircuits, top


def devices(path):
    """Every npn13G2 in the flattened netlist as (name, collector, base, emitter) node names, as ngspice writes them."""
    subcircuits, top = read_netlist(path)
    found = []

    def walk(instances, prefix, mapping, depth):
        if depth > 20:
            raise MeasureError("the hierarchy is more than 20 levels deep")
        for name, nodes, model in instances:
            nodes = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}.{node}") for node in nodes]
            path_name = f"{prefix}.{name}" if prefix else name
            if model == DEVICE:
                if len(nodes) != 4:
                    raise MeasureError(f"{path_name} has {len(nodes)} nodes, not c b e bn")
                found.append((path_name, *nodes[:3]))
            elif model in subcircuits:
                ports, inner = subcircuits[model]
                if len(ports) != len(nodes):
                    raise MeasureError(f"{path_name}: {len(nodes)} nodes for the {len(ports)} ports of {model}")
                walk(inner, path_name, dict(zip(ports, nodes)), depth + 1)
            elif model not in KIT_SUBCIRCUITS:
                raise MeasureError(f"{path_name}: no subcircuit {model} in the netlist or the kit")

    walk(top, "", {}, 0)
    if not found:
        raise MeasureError(f"{path}: no {DEVICE} found")
    return found


def read_operating_point(path):
    """{node: volts} of an ASCII raw file with one point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    match = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*1\s*\nVariables:\s*\n(.*?)\nValues:\s*\n(.*)", text, re.S)
    if not match:
        raise MeasureError(f"{path}: not an ASCII raw file of one operating point")
    names = re.findall(r"^\s*\d+\s+(\S+)\s+\S+\s*$", match[2], re.M)
    numbers = match[3].split()
    if len(names) != int(match[1]) or len(numbers) != len(names) + 1:
        raise MeasureError(f"{path}: {len(names)} variables and {len(numbers) - 1} values, {match[1]} announced")
    try:
        values = [float(number) for number in numbers[1:]]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    return {re.sub(r"^v\((.*)\)$", r"\1", name.lower()): value for name, value in zip(names, values)}


# ngspice goes on after an operating point that failed, and a later write can then hold the previous point
FAILED_POINT = re.compile(r"^(error\b.*|.*could not be simulated.*|.*transient op failed.*|.*no writable vector.*)$", re.I | re.M)
SOLVED_POINT = re.compile(r"^No\. of Data Rows : 1\s*$", re.M)


def check_log(path, count):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    failed = FAILED_POINT.search(text)
    if failed:
        raise MeasureError(f"{path}: an operating point did not converge: {failed[0].strip()}")
    solved = len(SOLVED_POINT.findall(text))
    if solved != count:
        raise MeasureError(f"{path}: {solved} operating points solved, {count} expected")


def worst(netlist, raws, reverse=(), conducting=0.6):
    """Worst (value, where) of VCE over every device, VBC over the devices in `reverse` and VBC over the others.

    Only devices with VBE of at least `conducting` volts count. A named device that is missing or never
    conducts is an error, and so is a group left with no device.
    """
    found = devices(netlist)
    names = {name for name, *_ in found}
    missing = sorted(set(reverse) - names)
    if missing:
        raise MeasureError(f"{netlist}: no {DEVICE} named {', '.join(missing)}")
    best = {"vce": None, "vbc_reverse": None, "vbc_other": None}
    active = set()

    def keep(key, value, where):
        if best[key] is None or value > best[key][0]:
            best[key] = (value, where)

    for raw in raws:
        volts = read_operating_point(raw)
        volts["0"] = 0.0
        for name, collector, base, emitter in found:
            try:
                vc, vb, ve = volts[collector], volts[base], volts[emitter]
            except KeyError as error:
                raise MeasureError(f"{raw}: no voltage for node {error} of {name}") from None
            if vb - ve < conducting:
                continue
            active.add(name)
            where = f"{name} in {Path(raw).name}"
            keep("vce", vc - ve, where)
            keep("vbc_reverse" if name in reverse else "vbc_other", vb - vc, where)
    if not active:
        raise MeasureError("no npn13G2 conducts in any operating point")
    idle = sorted(set(reverse) - active)
    if idle:
        raise MeasureError(f"{', '.join(idle)} never conducts")
    if reverse and best["vbc_other"] is None:
        raise MeasureError("no npn13G2 conducts besides the named ones")
    return best["vce"], best["vbc_reverse"], best["vbc_other"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="largest vce and vbc of the conducting npn13G2 devices")
    parser.add_argument("--netlist", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.sp"))
    parser.add_argument("--raws", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "op_*.raw"))
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    parser.add_argument("--count", type=int, required=True, help="operating points the deck writes")
    parser.add_argument("--reverse", nargs="+", default=[], metavar="DEVICE",
                        help="devices whose base-collector junction is held reverse biased, such as xdut.xin.xq1")
    args = parser.parse_args(argv)
    try:
        raws = sorted(glob.glob(args.raws))
        if len(raws) != args.count:
            raise MeasureError(f"{len(raws)} operating points in {args.raws}, {args.count} expected")
        check_log(args.log, args.count)
        vce, named, other = worst(args.netlist, raws, [name.lower() for name in args.reverse])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"vce_max_v = {vce[0]:.4f}")
    if named:
        print(f"vbc_q1_max_v = {named[0]:.4f}")
    print(f"vbc_max_v = {other[0]:.4f}")
    print(f"vce_max_device: {vce[1]}")
    if named:
        print(f"vbc_q1_max_device: {named[1]}")
    print(f"vbc_max_device: {other[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
