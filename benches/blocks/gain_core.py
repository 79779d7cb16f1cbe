#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain_core.py  block testbenches of the gain core
# ------------------------------------------------------------------------------
# Ideal currents into the reference diodes of the bias interface stand in for
# the bias block, so these runs judge the core between its real input coupling
# and output buffer. The trim is emulated as the lowest code that reaches
# 1.0 GHz at 1.2 V and 27 C, without the peaking bound of the production trim.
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


def scale(code):
    if not 0 <= code <= 15:
        sys.exit(f"trim code {code} out of range")
    return 0.7 + code / 15


def law(slope, temp):
    return 1 + slope * (temp - 27)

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
    if pd:
        levels = dict(pd=vsup, pdb=0, settle=0, settleb=vsup)
        bias = f"""
* bias stand-ins at their power-down rails
vbn   vbn   0 0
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
xdbn  vbn   vbn  0   0   sg13_lv_nmos w=5u  l=0.26u
ibp   vbp   0    {core:.4e}
xdbp  vbp   vbp  vdd vdd sg13_lv_pmos w=2u  l=0.5u
itp   vtp   0    {resistor:.4e}
xdtp  vtp   vtp  vdd vdd sg13_lv_pmos w=4u  l=2u
itn   vdd   vtn  {resistor:.4e}
xdtn  vtn   vtn  0   0   sg13_lv_nmos w=4u  l=4u

* vcm and vcmb replicas as the level drivers make them: pair density on a
* 0.16 V tail, follower density on a 0.30 V source
irep  vdd   rep  5u
xrep  rep   rep  reps 0  sg13_lv_nmos w=0.98u l=0.13u
vreps reps  0    0.16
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

xdut  vdd 0 inp inn outp outn pd pdb vbn vbp vtn vtp vcm settle settleb gain_core {PARAMS}

* output buffer into the mixer, 100 fF a side
xbuf  vdd 0 outp outn bop bon pd vbn vcmb settle settleb output_buffer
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
let y1 = (v(sp) - v(inp)) * j(w) * 1.4979e-12 / v(inp)
let c1 = imag(y1) / w * 1e15
let y2 = (v(xdut.x1p) - v(xdut.g2p)) * j(w) * 1.2013e-12 / v(xdut.g2p)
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
    return result.stdout


def results(output):
    values = {}
    for line in output.splitlines():
        match = re.match(r"RESULT (\S+) (\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                values[match.group(1)] = match.group(2)
    return values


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
            sums[key] = sums.get(key, 0.0) + float(fields[column])
    values = {f"r{key[2:]}_kohm": 1e-3 / value for key, value in sums.items() if key.startswith("xr")}
    for stage in ("1", "2"):
        if f"r{stage}p_kohm" in values:
            values[f"r{stage}_kohm"] = values[f"r{stage}p_kohm"]
    values.update({f"gmp{key[3]}_ms": value * 1e3 for key, value in sums.items() if key.startswith("xai")})
    return values


def ac(corner, code=8, temp=None, tag=None, seed=None, supply=None):
    vsup, default_temp = CORNERS[corner][3:]
    vsup = vsup if supply is None else supply
    temp = default_temp if temp is None else temp
    name = tag or f"ac_{corner}_code{code}_{temp:g}c_{vsup:g}v" + ("" if seed is None else f"_seed{seed}")
    control = AC_CONTROL.replace("ac dec 100", gyrator_probes(CORE.read_text()) + "ac dec 100", 1)
    text = header(f"gain_core ac, {corner}, code {code}", corner, temp, seed=seed) + bench(vsup, code, temp) + control
    output = run(name, text)
    values = results(output)
    values.update(gyrator(output))
    for key in ("g100_db", "bw_mhz", "peak_db", "off1_mv", "off2_mv"):
        if not isinstance(values.get(key), float):
            sys.exit(f"{name}: no {key} in the log")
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
    return results(run(f"pd_{corner}", text))


def offset_core(offset):
    """Copy of the core with a source in series with the source of every Md."""
    text = CORE.read_text()
    for stage, outputs in (("1", ("x1p", "x1n")), ("2", ("outp", "outn"))):
        for side, node in zip("pn", outputs):
            before = text
            text = re.sub(rf"(?m)^(xmd{stage}{side}_\d+\s+\S+\s+vrg{stage}{side}\s+){node}\b", rf"\g<1>mds{stage}{side}", text)
            if text == before:
                sys.exit(f"offset run: Md of stage {stage} side {side} not found in {CORE}")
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


# lower units of each series Md, in triode as parts of one long device
LOWER_MD = r"xmd[12][pn]_[24]"


def headroom(corner="ss", code=8):
    output = op(corner, code)
    rows = []
    skip = ("xr1", "xr2", "xneut", "xsn", "xsp", "xpu", "xpd")
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("DEVICE") and not fields[1].startswith(skip) and not re.fullmatch(LOWER_MD, fields[1]):
            ids, vds, vdss = abs(float(fields[2])), abs(float(fields[3])), abs(float(fields[4]))
            rows.append((vds - vdss, fields[1], ids, vds, vdss))
    nodes = {line.split()[1]: line.split()[2] for line in output.splitlines()
             if line.startswith("NODE") and len(line.split()) > 2}
    return sorted(rows), nodes, gyrator(output)


def summary(name, values):
    return (f"{name:26s} gain {values['gsrc100_db']:6.2f} dB  peak {values['peak_db']:5.2f} dB  "
            f"bw {values['bw_mhz']:7.1f} MHz  stage1 {values['s1_db']:5.2f} dB {values['s1_peak']:4.2f} dB  "
            f"stage2 {values['s2_db']:5.2f} dB {values['s2_peak']:4.2f} dB  R1 {values['r1_kohm']:5.2f} k  "
            f"R2 {values['r2_kohm']:5.2f} k  gmp1 {values['gmp1_ms']:5.3f} mS  gmp2 {values['gmp2_ms']:5.3f} mS  "
            f"out1 {values['out1_v']:5.3f} V  out2 {values['out2_v']:5.3f} V  "
            f"dc diff {values['off1_mv']:+5.1f} {values['off2_mv']:+5.1f} mV  idd {values['idd_ua']:6.1f} uA")


def trim(corner, target_mhz=1000.0, seed=None):
    """Lowest code that reaches the target at the corner's process, 1.2 V and 27 C."""
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if ac(corner, middle, 27, seed=seed, supply=1.2)["bw_mhz"] >= target_mhz:
            high = middle
        else:
            low = middle + 1
    return low


def trimmed(corner, seed=None):
    """The corner's part at its trimmed code, at its own supply over temperature."""
    code = trim(corner, seed=seed)
    rows = {temp: ac(corner, code, temp, seed=seed) for temp in (-20, 27, 85)}
    bandwidths = [row["bw_mhz"] for row in rows.values()]
    drift = (max(bandwidths) - min(bandwidths)) / rows[27]["bw_mhz"] * 100
    return code, rows, drift


def mismatch(corner, code, temp=None, samples=10):
    """Offsets and stage peaking over fixed seeds 1 to samples."""
    rows = [ac(corner, code, temp, seed=seed) for seed in range(1, samples + 1)]
    for seed, values in enumerate(rows, 1):
        print(summary(f"{corner} code {code} seed {seed}", values), flush=True)
    for key in ("off1_mv", "off2_mv"):
        print(f"{key} (differential output level): worst {max(abs(row[key]) for row in rows):.1f} mV")
    for key in ("peak_db", "s1_peak", "s2_peak"):
        print(f"{key}: worst {max(row[key] for row in rows):.2f} dB")
    for key in ("r1p_kohm", "r1n_kohm", "r2p_kohm", "r2n_kohm"):
        logs = [math.log(row[key]) for row in rows]
        mean = sum(logs) / len(logs)
        spread = (sum((value - mean) ** 2 for value in logs) / (len(logs) - 1)) ** 0.5
        print(f"{key}: ln R sigma {spread * 100:.1f} %")


if __name__ == "__main__" and sys.argv[1] == "suite":
    for corner, code in (("tt", 0), ("tt", 15)):
        for temp in (-20, 27, 85):
            print(summary(f"{corner} code {code} {temp} C", ac(corner, code, temp)), flush=True)
    for corner in ("tt", "ss", "ff", "fl"):
        code, rows, drift = trimmed(corner)
        for temp, values in rows.items():
            print(summary(f"{corner} trimmed {code} {temp} C", values), flush=True)
        print(f"{corner} trimmed {code}: bandwidth drift {drift:.1f} %", flush=True)
    for corner, code in (("ss", 15), ("ff", 8), ("fl", 8), ("ff", 0), ("tt", 11)):
        rows, nodes, values = headroom(corner, code)
        print(f"headroom {corner} code {code}: least margins")
        for row in rows[:8]:
            print(f"  {row[1]:12s} vds-vdss {row[0]*1e3:6.1f} mV  id {row[2]*1e6:7.2f} uA  vds {row[3]:.3f}  vdss {row[4]:.3f}")
    for offset in (0.0, 0.01, -0.01):
        values = offset_run(offset)
        print(f"offset {offset*1e3:+.0f} mV: R1 {values['r1_kohm']:.2f} k  R2 {values['r2_kohm']:.2f} k  "
              f"gain {values['gsrc100_db']:.2f} dB  peak {values['peak_db']:.2f} dB  bw {values['bw_mhz']:.0f} MHz", flush=True)
    print(f"power-down ff: {power_down('ff')}")
    sys.exit(0)

if __name__ == "__main__":
    what = sys.argv[1]
    corner = sys.argv[2]
    code = int(sys.argv[3]) if len(sys.argv) > 3 else 8
    temp = float(sys.argv[4]) if len(sys.argv) > 4 else None
    if what == "ac":
        print(summary(f"{corner} code {code}", ac(corner, code, temp)))
    elif what == "trimmed":
        code, rows, drift = trimmed(corner)
        for temp, values in rows.items():
            print(summary(f"{corner} code {code} {temp} C", values))
        print(f"drift {drift:.1f} %")
    elif what == "mc":
        mismatch(corner, code, temp)
    elif what == "op":
        for line in op(corner, code, temp).splitlines():
            if line.startswith(("DEVICE", "NODE", "RESULT")):
                print(line)
