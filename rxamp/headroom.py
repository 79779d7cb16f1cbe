# ------------------------------------------------------------------------------
# headroom.py  saturation margin of every device
# ------------------------------------------------------------------------------
"""Bench headroom: VDS - VDsat of every MOS in the enabled macro.

The part is first trimmed as in production (27 C, 1.2 V, the corner's process)
and judged at that code at the corner's supply and temperature; at the slow,
cold, low-supply corner it is also judged at code 15, the most current that the
trim can ask for. Run by signoff with $SIGNOFF_HEADER, $SIGNOFF_NETLIST,
$SIGNOFF_DIR and $SIGNOFF_CORNER set. The
netlist is read to list every sg13_lv device under the top level, so a device
added to a block is judged without a change here. Devices that work out of
saturation by design are named below with the reason, and devices that carry
no current (logic, idle switches, the start-up once the bias runs) are listed as
off; both are printed apart.
"""

import fnmatch
import os
import pathlib
import re
import subprocess
import sys

from rxamp import acbench, measure, trim

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "rxamp.sp"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Mr and lower Md units, found by their nets so that an extracted core, whose
# devices are renumbered, is judged the same way: in the gain core,
# a MOS gated from an Md gate (vrg) whose drain and source are both other nets is
# Mr, triode at zero VDS, or the lower unit of a series Md chain, triode as in
# one long device. The upper Md unit is a diode (drain on vrg) and is judged.
TRIODE_CELL = "gain_core"
TRIODE_GATE = re.compile(r"vrg[12][pn]$")
TRIODE_REASON = "gated from an Md gate with neither channel end on it: Mr or a lower Md unit, triode by design"

# Series chains of two units, in any block: a MOS with one channel end on its
# bulk net (its rail) whose other channel end meets only the channel end of one
# more MOS of the same model and gate, whose far end is off the rail. That is
# the lower unit of a chain that works as one long device (the vbn diode and
# its copy in the core), triode by design; the upper unit is judged. Found by
# nets, in either drain-source order, as an extraction writes them.
CHAIN_REASON = "lower unit of a series chain of two with one gate, triode as in one long device"

# Devices out of saturation by design, as instance paths below xdut. The
# patterns name whole paths, since a * would also match the level drivers'
# sinks (xdut.xbias.xcmdrv.xsnk), which are judged.
BY_DESIGN = {
    "xdut.xcore.xpu*": "power-down clamp, off",
    "xdut.xcore.xpd*": "power-down clamp, off",
    "xdut.xinput.xs[np][np]": "settle switch, off after the window",
    "xdut.xbuffer.xs[np][np]": "settle switch, off after the window",
    "xdut.xcore.xs[np]2[np]": "settle switch, off after the window",
    "xdut.xbuffer.xpd*": "power-down switch in the follower drain, on in triode",
    "xdut.xbias.x*en": "enable switch in series with a bias branch, on in triode",
}


OFF_AMPS = 100e-9
TOP_CODE_CORNER = "ss_1v08_m20c"


class HeadroomError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def subcircuits(text):
    """Map each subcircuit name to its instance lines (continuations joined)."""
    text = re.sub(r"\n\+", " ", text)
    found, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = []
        elif keyword.startswith(".ends"):
            current = None
        elif current and keyword.startswith("x"):
            found[current].append(words)
    return found


def devices(definitions, cell="rxamp", path="xdut"):
    """Every MOS below `cell` as (instance path, model)."""
    if cell not in definitions:
        raise HeadroomError(f"subcircuit {cell} is not in the netlist")
    listed = []
    for words in definitions[cell]:
        name = words[0].lower()
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower()
        if model in MOS:
            listed.append((f"{path}.{name}", model))
        elif model in definitions:
            listed += devices(definitions, model, f"{path}.{name}")
    return listed


def lower_units(instances):
    """Names of the MOS in one cell's instance lines that are the lower unit of a series chain of two."""
    mos, touching = {}, {}
    for words in instances:
        name = words[0].lower()
        positional = [word.lower() for word in words[1:] if "=" not in word]
        nets, model = positional[:-1], positional[-1] if positional else ""
        if model in MOS:
            if len(nets) != 4:
                raise HeadroomError(f"MOS {name} has {len(nets)} terminals, not 4")
            mos[name] = (nets, model)
        for index, net in enumerate(nets):
            touching.setdefault(net, []).append((name, index if model in MOS else None))
    found = set()
    for name, ((drain, gate, source, bulk), model) in mos.items():
        for rail, inner in ((source, drain), (drain, source)):
            if rail != bulk or inner == bulk:
                continue
            others = [entry for entry in touching[inner] if entry[0] != name]
            if len(touching[inner]) != 2 or len(others) != 1 or others[0][1] not in (0, 2):
                continue
            upper_nets, upper_model = mos[others[0][0]]
            far = upper_nets[2 - others[0][1]]
            if upper_model == model and upper_nets[1] == gate and far != bulk:
                found.add(name)
    return found


def chains(definitions, cell="rxamp", path="xdut"):
    """Instance paths of the lower units of series chains of two, in every block."""
    if cell not in definitions:
        raise HeadroomError(f"subcircuit {cell} is not in the netlist")
    found = {f"{path}.{name}" for name in lower_units(definitions[cell])}
    for words in definitions[cell]:
        positional = [word.lower() for word in words[1:] if "=" not in word]
        if positional and positional[-1] in definitions:
            found |= chains(definitions, positional[-1], f"{path}.{words[0].lower()}")
    return found


def triodes(definitions, cell="rxamp", path="xdut", inside=False):
    """Instance paths of the MOS that TRIODE_GATE names triode by design."""
    if cell not in definitions:
        raise HeadroomError(f"subcircuit {cell} is not in the netlist")
    found = set()
    for words in definitions[cell]:
        name = words[0].lower()
        positional = [word.lower() for word in words[1:] if "=" not in word]
        model = positional[-1]
        if model in MOS and inside:
            if len(positional) != 5:
                raise HeadroomError(f"MOS {path}.{name} has {len(positional) - 1} terminals, not 4")
            drain, gate, source = positional[:3]
            if TRIODE_GATE.match(gate) and gate not in (drain, source):
                found.add(f"{path}.{name}")
        elif model in definitions:
            found |= triodes(definitions, model, f"{path}.{name}", inside or model == TRIODE_CELL)
    return found


def by_nets(definitions):
    """{instance path: reason} of the devices that their nets name out of saturation by design."""
    excused = {path: TRIODE_REASON for path in triodes(definitions)}
    excused.update({path: CHAIN_REASON for path in chains(definitions)})
    return excused


def by_design(path, excused=None):
    """Why `path` works out of saturation by design, from its nets (`excused`) or its name; None if it does not."""
    if excused and path in excused:
        return excused[path]
    for pattern, reason in BY_DESIGN.items():
        if fnmatch.fnmatchcase(path, pattern):
            return reason
    return None


# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

def deck(header, netlist, listed, code):
    if not 0 <= code <= 15:
        raise HeadroomError(f"trim code {code} out of range")
    vectors = [f"@n.{path}.n{model}[{quantity}]" for path, model in listed for quantity in ("vds", "vdss", "ids")]
    lines = [f"* rxamp headroom, code {code}, enabled",
             f".include {header}",
             f".include {netlist}",
             f".include {TOP}",
             "vsupply vdd 0 {vdd}",
             "vpd pd 0 0"]
    lines += [f"vtrim{bit} trim{bit} 0 {{vdd * {(code >> bit) & 1}}}" for bit in (3, 2, 1, 0)]
    lines += [
             "rsourcep inp 0 50",
             "rsourcen inn 0 50",
             "cloadp outp 0 100f",
             "cloadn outn 0 100f",
             "xdut vdd 0 inp inn outp outn pd trim3 trim2 trim1 trim0 rxamp",
             ".control",
             "op"]
    lines += [f"print {vector}" for vector in vectors]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text, listed):
    values = {}
    for match in re.finditer(r"^(@n\.\S+\[\w+\])\s*=\s*(\S+)", text, re.M):
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise HeadroomError(f"unreadable value {match[0]}") from None
    table = []
    for path, model in listed:
        try:
            vds, vdss, ids = (values[f"@n.{path}.n{model}[{quantity}]"] for quantity in ("vds", "vdss", "ids"))
        except KeyError:
            raise HeadroomError(f"no operating point printed for {path}") from None
        table.append((path, abs(vds) - abs(vdss), vds, vdss, ids))
    return table


def judge_code(folder, header, netlist, listed, code, excused=None):
    """Run the operating point at one code; returns the judged rows, least margin first."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "headroom.sp").write_text(deck(header, netlist, listed, code))
    done = subprocess.run(["ngspice", "-b", "headroom.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "headroom.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise HeadroomError(f"ngspice exited with {done.returncode} at code {code}")
    table = parse(done.stdout, listed)
    reasons = {row[0]: by_design(row[0], excused) for row in table}
    designed = [row for row in table if reasons[row[0]]]
    off = [row for row in table if not reasons[row[0]] and abs(row[4]) < OFF_AMPS]
    judged = [row for row in table if not reasons[row[0]] and abs(row[4]) >= OFF_AMPS]
    if not judged:
        raise HeadroomError("no device is judged")
    judged.sort(key=lambda row: row[1])
    print(f"code {code}: {len(judged)} devices judged, {len(designed)} out of saturation by design, "
          f"{len(off)} off (under {OFF_AMPS * 1e9:.0f} nA)")
    for reason in sorted(set(filter(None, reasons.values()))):
        print(f"  by design, {reason}: " + " ".join(path for path, given in reasons.items() if given == reason))
    print("  off: " + " ".join(row[0] for row in off))
    print("  least margins (VDS - VDsat, mV):")
    for path, margin, vds, vdss, ids in judged[:8]:
        print(f"    {path:40s} {margin * 1e3:8.1f}   vds {vds:+.3f} V  vdsat {vdss:+.3f} V  id {ids * 1e6:+.2f} uA")
    return judged


def codes_to_judge(corner, trimmed):
    return [trimmed] + ([15] if corner == TOP_CODE_CORNER and trimmed != 15 else [])


def main():
    try:
        header, netlist, folder = (pathlib.Path(os.environ[name]) for name in
                                   ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise HeadroomError(f"{missing} is not set; bench headroom runs under signoff") from None
    definitions = subcircuits(netlist.read_text() + TOP.read_text())
    listed = devices(definitions)
    if not listed:
        raise HeadroomError("no MOS device found under rxamp")
    excused = by_nets(definitions)
    if TRIODE_REASON not in excused.values():
        raise HeadroomError(f"no Mr or lower Md unit found in {TRIODE_CELL}")

    # Production trim
    centre, choice = acbench.production_trim(folder / "trim", header.read_text(), netlist.read_text())
    print(f"trim: {centre.bandwidth_hz / 1e6:.1f} MHz at code {trim.CENTRE_CODE}; {choice.message}")

    least = min(judge_code(folder / f"code{code}", header, netlist, listed, code, excused)[0][1]
                for code in codes_to_judge(corner, choice.code))
    print(f"margin_mv = {least * 1e3:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (HeadroomError, acbench.BenchError, measure.MeasureError, trim.TrimError) as problem:
        print(f"bench headroom failed: {problem}", file=sys.stderr)
        sys.exit(1)
