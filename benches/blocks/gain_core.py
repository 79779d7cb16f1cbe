#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain_core.py  block testbenches of the gain core
# ------------------------------------------------------------------------------
# Ideal currents into the reference diodes of the bias interface stand in for
# the bias block, so these runs judge the core between its real input coupling
# and output buffer. The trim is emulated as the lowest code that reaches
# TRIM_TARGET_MHZ at 1.2 V and 27 C, without the peaking bound of the
# production trim. TAIL_LEVEL sets the tail level of the vcm stand-in.
# Decks and logs go to build/blocks/gain_core.

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "build" / "blocks" / "gain_core"
CORE = ROOT / "circuits" / "gain_core.sp"
BUFFER = ROOT / "circuits" / "output_buffer.sp"
COUPLING = ROOT / "circuits" / "input_coupling.sp"
PARAMS = os.environ.get("PARAMS", "")

CORNERS = {
    "tt": ("tt", "typ", "typ", 1.20, 27),
    "ss": ("ss", "wcs", "wcs", 1.08, -20),
    "ff": ("ff", "bcs", "bcs", 1.32, 85),
    "fl": ("ff", "bcs", "bcs", 1.08, 85),
}

# ------------------------------------------------------------------------------
# Bias stand-ins
# ------------------------------------------------------------------------------
# Currents at tt and 27 C of the bias interface, scaled by s(code). The two
# temperature slopes are sizing choices of the core and of the bias together:
# the core law rises 12.5 % and the I_R law 35 % from -20 to 85 C. A steeper
# I_R law (42 %) raised the peaking at -20 C by 0.1 to 0.15 dB at codes 2 and 8.

CORE_SLOPE = 0.125 / 105
IR_SLOPE   = 0.35 / 105
VBP_AMPS   = 10e-6
IR_AMPS    = 1.0e-6
VBN_AMPS   = 10e-6
VBF_AMPS   = 10e-6
TAIL_LEVEL = float(os.environ.get("TAIL_LEVEL", 0.16))

TRIM_TARGET_MHZ = float(os.environ.get("TRIM_TARGET_MHZ", 950))

# MIM density of the kit, per cap corner, and its edge term
MIM_AREA_F_PER_UM2 = {"typ": 1.5e-15, "wcs": 1.1 * 1.5e-15, "bcs": 0.9 * 1.5e-15}
MIM_EDGE_F_PER_UM  = 40e-18


class BlockError(RuntimeError):
    pass


def scale(code):
    if not 0 <= code <= 15:
        raise BlockError(f"trim code {code} out of range")
    return 0.7 + code / 15


def law(slope, temp):
    return 1 + slope * (temp - 27)


def mim_farads(netlist_text, instance, cap_corner="typ"):
    """Capacitance of one cap_cmim instance of a netlist, from its w and l."""
    pattern = rf"(?im)^{re.escape(instance)}\s+\S+\s+\S+\s+cap_cmim\s+w=([0-9.]+)u\s+l=([0-9.]+)u\s*$"
    found = re.findall(pattern, netlist_text)
    if len(found) != 1:
        raise BlockError(f"{instance}: expected one cap_cmim line with w and l in um, found {len(found)}")
    width, length = (float(value) for value in found[0])
    return width * length * MIM_AREA_F_PER_UM2[cap_corner] + 2 * (width + length) * MIM_EDGE_F_PER_UM

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def header(title, corner, temp=None, core=None, seed=None):
    core = CORE if core is None else core
    mos, res, cap, vsup, default_temp = CORNERS[corner]
    temp = default_temp if temp is None else temp
    end = "" if seed is None else "_mismatch"
    return f"""* {title}
.lib cornerMOSlv.lib mos_{mos}{end}
.lib cornerRES.lib res_{res}
.lib cornerCAP.lib cap_{cap}
.lib cornerDIO.lib dio_{mos if mos in ("ss", "ff") else "tt"}
.include {core}
.include {BUFFER}
.include {COUPLING}
.temp {temp}
.option method=gear reltol=1e-4 seed={seed or 1}
"""


def bench(vsup, code=8, temp=27, pd=False):
    """Supply, bias stand-ins, vcm replica, source and output buffer around the core."""
    core = VBP_AMPS * scale(code) * law(CORE_SLOPE, temp)
    resistor = IR_AMPS * scale(code) * law(IR_SLOPE, temp)
    mirror = VBN_AMPS * law(IR_SLOPE, temp)
    sink = VBF_AMPS * law(IR_SLOPE, temp)
    if pd:
        levels = dict(pd=vsup, pdb=0, settle=0, settleb=vsup)
        bias = f"""
* bias stand-ins at their power-down rails
vbn   vbn   0 0
vbf   vbf   0 0
vbp   vbp   0 {vsup}
vtn   vtn   0 0
vtp   vtp   0 {vsup}
vcm   vcm   0 0
vcmb  vcmb  0 0
"""
    else:
        levels = dict(pd=0, pdb=vsup, settle=0, settleb=vsup)
        bias = f"""
* bias stand-ins, reference diodes of the bias interface
ibn   vdd   vbn  {mirror:.4e}
xdbn_1 vbn  vbn  dbna 0 sg13_lv_nmos w=5u  l=0.26u
xdbn_2 dbna vbn  0    0 sg13_lv_nmos w=5u  l=0.26u
xdbn_3 vbn  vbn  dbnb 0 sg13_lv_nmos w=5u  l=0.26u
xdbn_4 dbnb vbn  0    0 sg13_lv_nmos w=5u  l=0.26u
ibf   vdd   vbf  {sink:.4e}
xdbf  vbf   vbf  0   0   sg13_lv_nmos w=1.25u l=0.26u
ibp   vbp   0    {core:.4e}
xdbp  vbp   vbp  vdd vdd sg13_lv_pmos w=2u  l=0.5u
itp   vtp   0    {resistor:.4e}
xdtp  vtp   vtp  vdd vdd sg13_lv_pmos w=4u  l=2u
itn   vdd   vtn  {resistor:.4e}
xdtn  vtn   vtn  0   0   sg13_lv_nmos w=4u  l=4u

* vcm and vcmb replicas as the level drivers make them: pair density on a
* tail at TAIL_LEVEL, follower density on a 0.30 V source
irep  vdd   rep  5u
xrep  rep   rep  reps 0  sg13_lv_nmos w=0.98u l=0.13u
vreps reps  0    {TAIL_LEVEL:g}
ecm   vcm   0    rep  0  1
irepb vdd   repb 5u
xrepb repb  repb rebs 0  sg13_lv_nmos w=0.98u l=0.13u
vrebs rebs  0    0.30
ecmb  vcmb  0    repb 0  1
"""
    text = f"""
vdd   vdd   0    {vsup}
vpd   pd    0    {levels['pd']}
vpdb  pdb   0    {levels['pdb']}
vset  settle  0  {levels['settle']}
vsetb settleb 0  {levels['settleb']}
{bias}
* source and input coupling
vsp   sp    0    dc 0 ac 0.5
vsn   sn    0    dc 0 ac -0.5
xin   vdd 0 sp sn inp inn vcm settle settleb input_coupling

xdut  vdd 0 inp inn outp outn pd pdb vbn vbp vtn vtp vcm settle settleb vb1 vb1 vb2 vb2 gain_core {PARAMS}

* output buffer into the mixer, 100 fF a side
xbuf  vdd 0 outp outn bop bon pd vbf vcmb settle settleb output_buffer
clp   bop   0    100f
cln   bon   0    100f
"""
    return text


AC_CONTROL = """
.control
op
let off1 = (v(xdut.x1p) - v(xdut.x1n)) * 1e3
let off2 = (v(outp) - v(outn)) * 1e3
let out1 = (v(xdut.x1p) + v(xdut.x1n)) / 2
let out2 = (v(outp) + v(outn)) / 2
let idd  = -i(vdd) * 1e6
echo "RESULT off1_mv $&off1"
echo "RESULT off2_mv $&off2"
echo "RESULT out1_v $&out1"
echo "RESULT out2_v $&out2"
echo "RESULT idd_ua $&idd"
ac dec 100 1e6 30e9
let h    = (v(bop) - v(bon)) / (v(inp) - v(inn))
let hs   = (v(bop) - v(bon)) / (v(sp) - v(sn))
let gdb  = db(h)
let gsdb = db(hs)
meas ac g100  find gdb  at=100e6
meas ac gs100 find gsdb at=100e6
meas ac gmax  max  gdb
let lim = g100 - 3
meas ac fbw   when gdb=lim fall=1
let peak = gmax - g100
echo "RESULT g100_db $&g100"
echo "RESULT gsrc100_db $&gs100"
echo "RESULT peak_db $&peak"
echo "RESULT bw_mhz $&fbw"
let h1   = db((v(xdut.x1p) - v(xdut.x1n)) / (v(inp) - v(inn)))
let h2   = db((v(outp) - v(outn)) / (v(xdut.g2p) - v(xdut.g2n)))
meas ac s1g find h1 at=100e6
meas ac s1max max h1
let l1 = s1g - 3
meas ac s1bw when h1=l1 fall=1
meas ac s2g find h2 at=100e6
meas ac s2max max h2
let l2 = s2g - 3
meas ac s2bw when h2=l2 fall=1
let p1 = s1max - s1g
let p2 = s2max - s2g
echo "RESULT s1_db $&s1g"
echo "RESULT s1_peak $&p1"
echo "RESULT s1_bw $&s1bw"
echo "RESULT s2_db $&s2g"
echo "RESULT s2_peak $&p2"
echo "RESULT s2_bw $&s2bw"
let h3 = db((v(bop) - v(bon)) / (v(xbuf.fp) - v(xbuf.fn)))
let h4 = db((v(xbuf.fp) - v(xbuf.fn)) / (v(outp) - v(outn)))
let h5 = db((v(xdut.g2p) - v(xdut.g2n)) / (v(xdut.x1p) - v(xdut.x1n)))
meas ac fg find h3 at=100e6
meas ac bc find h4 at=100e6
meas ac ic find h5 at=100e6
echo "RESULT follower_db $&fg"
echo "RESULT buffer_coupling_db $&bc"
echo "RESULT interstage_db $&ic"
let w = 2 * 3.14159265 * frequency
let y1 = (v(sp) - v(inp)) * j(w) * INPUT_FARADS / v(inp)
let c1 = imag(y1) / w * 1e15
let y2 = (v(xdut.x1p) - v(xdut.g2p)) * j(w) * INTERSTAGE_FARADS / v(xdut.g2p)
let c2 = imag(y2) / w * 1e15
meas ac cin1 find c1 at=500e6
meas ac cin2 find c2 at=500e6
echo "RESULT cin1_ff $&cin1"
echo "RESULT cin2_ff $&cin2"
.endc
.end
"""


def devices(core_text):
    """MOS instances of the core, with their kind."""
    found = []
    for line in core_text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and fields[5].startswith("sg13_lv_"):
            found.append((fields[0].lower(), fields[5]))
    return found


def op_control(core_text):
    lines = [".control", "op"]
    for name, kind in devices(core_text):
        model = "nsg13_lv_nmos" if kind.endswith("nmos") else "nsg13_lv_pmos"
        base = f"@n.xdut.{name}.{model}"
        lines.append(f"echo \"DEVICE {name} $&{base}[ids] $&{base}[vds] $&{base}[vdss] $&{base}[vgs] $&{base}[vth] $&{base}[gm] $&{base}[gds] $&{base}[cgg] $&{base}[cgd] $&{base}[cdd]\"")
    for node in ("x1p", "x1n", "vtail", "rtail", "outp", "vrg1p", "vrg2p", "tail1", "tail2", "a1p", "a2p", "g2p"):
        lines.append(f"echo \"NODE {node} $&v(xdut.{node})\"" if node != "outp" else "echo \"NODE outp $&v(outp)\"")
    for node in ("vcm", "vcmb", "vbn", "vbp", "vtn", "vtp"):
        lines.append(f"echo \"NODE {node} $&v({node})\"")
    lines += ["echo \"RESULT idd_ua $&i(vdd)\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(name, text):
    HERE.mkdir(parents=True, exist_ok=True)
    init = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    # Written through a rename, so a second run in this folder never reads it half written
    wanted = init.read_text() + "set num_threads=1\n"
    target = HERE / ".spiceinit"
    if not target.exists() or target.read_text() != wanted:
        spare = HERE / f".spiceinit.{os.getpid()}"
        spare.write_text(wanted)
        spare.replace(target)
    deck = HERE / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=HERE, env=env,
                            capture_output=True, text=True, timeout=900)
    (HERE / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BlockError(f"{name}: ngspice exited with {result.returncode}; see {HERE / (name + '.log')}")
    return result.stdout


def results(output):
    """RESULT lines of a log as numbers; a value that is not a number fails."""
    values = {}
    for line in output.splitlines():
        match = re.match(r"RESULT (\S+) (\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BlockError(f"garbled result: {line.strip()}") from None
    return values


def require(values, keys, name):
    missing = [key for key in keys if key not in values]
    if missing:
        raise BlockError(f"{name}: no {', '.join(missing)} in the log")


def gyrator_probes(core_text):
    """Echo lines of the Mr conductance and the AI PMOS gm per side, after op."""
    lines = []
    for name, kind in devices(core_text):
        if name.startswith(("xr1", "xr2", "xai1p", "xai2p")):
            model = "nsg13_lv_nmos" if kind.endswith("nmos") else "nsg13_lv_pmos"
            base = f"@n.xdut.{name}.{model}"
            lines.append(f"echo \"DEVICE {name} $&{base}[ids] 0 0 0 0 $&{base}[gm] $&{base}[gds]\"")
    return "\n".join(lines) + "\n"


def gyrator(output):
    """R per side from the Mr conductances and g_mp from the AI PMOS, at the op."""
    sums = {}
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("DEVICE") and fields[1].startswith(("xr1", "xr2", "xai1p", "xai2p")):
            key = fields[1].split("_")[0]
            column = 8 if key.startswith("xr") else 7
            try:
                sums[key] = sums.get(key, 0.0) + float(fields[column])
            except (IndexError, ValueError):
                raise BlockError(f"garbled device line: {line.strip()}") from None
    for key in ("xr1p", "xr1n", "xr2p", "xr2n", "xai1p", "xai2p"):
        if key not in sums:
            raise BlockError(f"no {key} conductance in the log")
    for key in ("xr1p", "xr1n", "xr2p", "xr2n"):
        if sums[key] <= 0:
            raise BlockError(f"{key}: conductance {sums[key]} is not positive")
    values = {f"r{key[2:]}_kohm": 1e-3 / value for key, value in sums.items() if key.startswith("xr")}
    for stage in ("1", "2"):
        values[f"r{stage}_kohm"] = values[f"r{stage}p_kohm"]
    values.update({f"gmp{key[3]}_ms": value * 1e3 for key, value in sums.items() if key.startswith("xai")})
    return values


def ac_control(core_text, cap_corner):
    coupling = COUPLING.read_text()
    text = AC_CONTROL.replace("INPUT_FARADS", f"{mim_farads(coupling, 'xcp', cap_corner):.5e}")
    text = text.replace("INTERSTAGE_FARADS", f"{mim_farads(core_text, 'xcc2p', cap_corner):.5e}")
    return text.replace("ac dec 100", gyrator_probes(core_text) + "ac dec 100", 1)


def ac(corner, code=8, temp=None, tag=None, seed=None, supply=None):
    vsup, default_temp = CORNERS[corner][3:]
    vsup = vsup if supply is None else supply
    temp = default_temp if temp is None else temp
    name = tag or f"ac_{corner}_code{code}_{temp:g}c_{vsup:g}v" + ("" if seed is None else f"_seed{seed}")
    core_text = CORE.read_text()
    text = header(f"gain_core ac, {corner}, code {code}", corner, temp, seed=seed) + bench(vsup, code, temp) + \
        ac_control(core_text, CORNERS[corner][2])
    output = run(name, text)
    values = results(output)
    require(values, ("g100_db", "gsrc100_db", "bw_mhz", "peak_db", "off1_mv", "off2_mv", "s1_db", "s2_db",
                     "s1_peak", "s2_peak", "out1_v", "out2_v", "idd_ua"), name)
    values.update(gyrator(output))
    values["bw_mhz"] /= 1e6
    return values


def op(corner, code=8, temp=None):
    vsup, default_temp = CORNERS[corner][3:]
    temp = default_temp if temp is None else temp
    text = header(f"gain_core op, {corner}, code {code}", corner, temp) + bench(vsup, code, temp) + op_control(CORE.read_text())
    return run(f"op_{corner}_code{code}_{temp:g}c", text)


PD_CONTROL = """
.control
tran 1n 400n
meas tran idd avg i(vdd) from=300n to=400n
let idd_na = -idd * 1e9
echo "RESULT idd_pd_na $&idd_na"
.endc
.end
"""


def power_down(corner="ff"):
    vsup = CORNERS[corner][3]
    text = header(f"gain_core power-down current, {corner}", corner) + bench(vsup, pd=True) + PD_CONTROL
    values = results(run(f"pd_{corner}", text))
    require(values, ("idd_pd_na",), f"pd_{corner}")
    return values


def offset_core(offset):
    """Copy of the core with a source in series with the source of every Md."""
    text = CORE.read_text()
    for stage, outputs in (("1", ("x1p", "x1n")), ("2", ("outp", "outn"))):
        for side, node in zip("pn", outputs):
            before = text
            text = re.sub(rf"(?m)^(xmd{stage}{side}_\d+\s+\S+\s+vrg{stage}{side}\s+){node}\b", rf"\g<1>mds{stage}{side}", text)
            if text == before:
                raise BlockError(f"offset run: Md of stage {stage} side {side} not found in {CORE}")
            text = text.replace(".ends gain_core", f"voff{stage}{side} mds{stage}{side} {node} {offset}\n.ends gain_core")
    HERE.mkdir(parents=True, exist_ok=True)
    path = HERE / f"core_offset_{int(round(offset * 1000))}mv.sp"
    path.write_text(text)
    return path


def offset_run(offset, corner="tt"):
    global CORE
    saved = CORE
    CORE = offset_core(offset) if offset else saved
    try:
        tag = f"{int(round(offset * 1000))}mv"
        values = ac(corner, tag=f"ac_offset_{tag}")
    finally:
        CORE = saved
    return values


# ------------------------------------------------------------------------------
# Headroom
# ------------------------------------------------------------------------------

# Lower units of each series Md, in triode as parts of one long device, and
# devices that are meant to sit at VDS = 0 (Mr, switches, clamps)
LOWER_MD = r"xmd[12][pn]_[24]"
EXCUSED = ("xr1", "xr2", "xneut", "xsn", "xsp", "xpu", "xpd")


def judged(core_text):
    return [name for name, _ in devices(core_text)
            if not name.startswith(EXCUSED) and not re.fullmatch(LOWER_MD, name)]


def margins(output, expected):
    """(VDS - VDsat, name, ID, VDS, VDsat) of every expected device, least first."""
    rows = {}
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("DEVICE") and len(fields) > 1 and fields[1] in expected:
            try:
                ids, vds, vdss = (abs(float(value)) for value in fields[2:5])
            except ValueError:
                raise BlockError(f"garbled device line: {line.strip()}") from None
            rows[fields[1]] = (vds - vdss, fields[1], ids, vds, vdss)
    missing = sorted(set(expected) - set(rows))
    if missing:
        raise BlockError(f"no operating point for {', '.join(missing)}")
    return sorted(rows.values())


def headroom(corner="ss", code=8):
    core_text = CORE.read_text()
    output = op(corner, code)
    rows = margins(output, judged(core_text))
    nodes = {line.split()[1]: line.split()[2] for line in output.splitlines()
             if line.startswith("NODE") and len(line.split()) > 2}
    return rows, nodes, gyrator(output)


# ------------------------------------------------------------------------------
# Trim emulation and figures
# ------------------------------------------------------------------------------

def summary(name, values):
    return (f"{name:26s} gain {values['gsrc100_db']:6.2f} dB  peak {values['peak_db']:5.2f} dB  "
            f"bw {values['bw_mhz']:7.1f} MHz  stage1 {values['s1_db']:5.2f} dB {values['s1_peak']:4.2f} dB  "
            f"stage2 {values['s2_db']:5.2f} dB {values['s2_peak']:4.2f} dB  R1 {values['r1_kohm']:5.2f} k  "
            f"R2 {values['r2_kohm']:5.2f} k  gmp1 {values['gmp1_ms']:5.3f} mS  gmp2 {values['gmp2_ms']:5.3f} mS  "
            f"out1 {values['out1_v']:5.3f} V  out2 {values['out2_v']:5.3f} V  "
            f"dc diff {values['off1_mv']:+5.1f} {values['off2_mv']:+5.1f} mV  idd {values['idd_ua']:6.1f} uA")


def lowest_code(bandwidth_at, target_mhz):
    """Lowest code whose bandwidth reaches the target, by bisection over 0 to 15.

    Returns (code, qualified). Bandwidth must rise with the code. A part that
    misses the target at code 15 gets code 15, not qualified.
    """
    low, high = 0, 15
    for _ in range(4):
        middle = (low + high) // 2
        if bandwidth_at(middle) >= target_mhz:
            high = middle
        else:
            low = middle + 1
    if low != high:
        raise BlockError(f"trim search did not converge ({low} to {high})")
    return low, bandwidth_at(low) >= target_mhz


def trim(corner, target_mhz=None, seed=None):
    """Lowest code that reaches the target at the corner's process, 1.2 V and 27 C."""
    target_mhz = TRIM_TARGET_MHZ if target_mhz is None else target_mhz
    return lowest_code(lambda code: ac(corner, code, 27, seed=seed, supply=1.2)["bw_mhz"], target_mhz)


def drift_percent(bandwidths):
    """Spread of the held bandwidths over the 27 C one, in percent."""
    if 27 not in bandwidths or len(bandwidths) < 2:
        raise BlockError("drift needs the 27 C bandwidth and at least one other temperature")
    values = list(bandwidths.values())
    return (max(values) - min(values)) / bandwidths[27] * 100


def trimmed(corner, seed=None, target_mhz=None):
    """The corner's part at its trimmed code, at its own supply over temperature."""
    code, qualified = trim(corner, target_mhz, seed=seed)
    rows = {temp: ac(corner, code, temp, seed=seed) for temp in (-20, 27, 85)}
    drift = drift_percent({temp: row["bw_mhz"] for temp, row in rows.items()})
    return code, qualified, rows, drift


def worst(rows, key, absolute=False):
    """Largest value of key over rows, by magnitude when absolute."""
    if not rows:
        raise BlockError(f"no rows for {key}")
    return max(abs(row[key]) if absolute else row[key] for row in rows)


def ln_sigma(values):
    """Sample standard deviation of ln(value), in percent."""
    if len(values) < 2 or min(values) <= 0:
        raise BlockError("ln spread needs at least two positive values")
    logs = [math.log(value) for value in values]
    mean = sum(logs) / len(logs)
    return (sum((value - mean) ** 2 for value in logs) / (len(logs) - 1)) ** 0.5 * 100


def mismatch(corner, code, temp=None, samples=10):
    """Offsets and stage peaking over fixed seeds 1 to samples."""
    rows = [ac(corner, code, temp, seed=seed) for seed in range(1, samples + 1)]
    for seed, values in enumerate(rows, 1):
        print(summary(f"{corner} code {code} seed {seed}", values), flush=True)
    for key in ("off1_mv", "off2_mv"):
        print(f"{key} (differential output level): worst {worst(rows, key, absolute=True):.1f} mV")
    for key in ("peak_db", "s1_peak", "s2_peak"):
        print(f"{key}: worst {worst(rows, key):.2f} dB")
    for key in ("r1p_kohm", "r1n_kohm", "r2p_kohm", "r2n_kohm"):
        print(f"{key}: ln R sigma {ln_sigma([row[key] for row in rows]):.1f} %")


def print_trimmed(corner):
    code, qualified, rows, drift = trimmed(corner)
    for temp, values in rows.items():
        print(summary(f"{corner} trimmed {code} {temp} C", values), flush=True)
    print(f"{corner} trimmed {code} ({'qualified' if qualified else 'did not qualify'} at "
          f"{TRIM_TARGET_MHZ:g} MHz): bandwidth drift {drift:.1f} %", flush=True)


def suite():
    for corner, code in (("tt", 0), ("tt", 15)):
        for temp in (-20, 27, 85):
            print(summary(f"{corner} code {code} {temp} C", ac(corner, code, temp)), flush=True)
    for corner in ("tt", "ss", "ff", "fl"):
        print_trimmed(corner)
    for corner, code in (("ss", 15), ("tt", 7), ("ff", 4), ("fl", 5), ("ff", 0)):
        rows, nodes, values = headroom(corner, code)
        print(f"headroom {corner} code {code}: least margins")
        for row in rows[:8]:
            print(f"  {row[1]:12s} vds-vdss {row[0]*1e3:6.1f} mV  id {row[2]*1e6:7.2f} uA  vds {row[3]:.3f}  vdss {row[4]:.3f}")
    for offset in (0.0, 0.01, -0.01):
        values = offset_run(offset)
        print(f"offset {offset*1e3:+.0f} mV: R1 {values['r1_kohm']:.2f} k  R2 {values['r2_kohm']:.2f} k  "
              f"gain {values['gsrc100_db']:.2f} dB  peak {values['peak_db']:.2f} dB  bw {values['bw_mhz']:.0f} MHz", flush=True)
    print(f"power-down ff: {power_down('ff')}")


def main(argv):
    what = argv[1]
    if what == "suite":
        suite()
        return 0
    corner = argv[2]
    code = int(argv[3]) if len(argv) > 3 else 8
    temp = float(argv[4]) if len(argv) > 4 else None
    if what == "ac":
        print(summary(f"{corner} code {code}", ac(corner, code, temp)))
    elif what == "trimmed":
        print_trimmed(corner)
    elif what == "mc":
        mismatch(corner, code, temp)
    elif what == "op":
        for line in op(corner, code, temp).splitlines():
            if line.startswith(("DEVICE", "NODE", "RESULT")):
                print(line)
    else:
        raise BlockError(f"unknown run {what}; use suite, ac, trimmed, mc or op")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (BlockError, IndexError, KeyError, ValueError) as problem:
        print(f"gain_core block run failed: {problem!r}", file=sys.stderr)
        sys.exit(1)
