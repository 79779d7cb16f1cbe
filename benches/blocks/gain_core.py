#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gain_core.py  block testbenches of the gain core
# ------------------------------------------------------------------------------
# Ideal sources stand in for the bias block here, so these runs judge the core
# alone. Decks and logs go to build/blocks/gain_core.

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = ROOT / "build" / "blocks" / "gain_core"
CORE = ROOT / "circuits" / "gain_core.sp"
PARAMS = os.environ.get("PARAMS", "")

CORNERS = {
    "tt": ("mos_tt", "res_typ", "cap_typ", 1.20, 27),
    "ss": ("mos_ss", "res_wcs", "cap_wcs", 1.08, -20),
    "ff": ("mos_ff", "res_bcs", "cap_bcs", 1.32, 85),
}

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def header(title, corner, temp=None, core=None):
    core = CORE if core is None else core
    mos, res, cap, vsup, default_temp = CORNERS[corner]
    temp = default_temp if temp is None else temp
    return f"""* {title}
.lib cornerMOSlv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.include {core}
.temp {temp}
.option method=gear reltol=1e-4
"""


def bench(vsup, current_ref, pd=False, offset=0.0):
    """Supply, bias stand-ins, vcm replica, source and load around the core."""
    if pd:
        levels = dict(pd=vsup, pdb=0, settle=0, settleb=vsup)
        bias = f"""
* bias stand-ins at their power-down rails
vbn   vbn   0 0
vbp   vbp   0 {vsup}
vtn   vtn   0 0
vtp   vtp   0 {vsup}
vcm   vcm   0 0
"""
    else:
        levels = dict(pd=0, pdb=vsup, settle=0, settleb=vsup)
        bias = f"""
* bias stand-ins
ibn   vdd   vbn  10u
xdbn  vbn   vbn  0   0   sg13_lv_nmos w=5u  l=0.26u
ibp   vbp   0    10u
xdbp  vbp   vbp  vdd vdd sg13_lv_pmos w=2u  l=0.5u
itn   vdd   vtn  {current_ref}
xdtn  vtn   vtn  0   0   sg13_lv_nmos w=2u  l=1u
itp   vtp   0    {current_ref}
xdtp  vtp   vtp  vdd vdd sg13_lv_pmos w=12u l=0.5u

* vcm replica, pair density on a 0.14 V tail
irep  vdd   rep  30u
xrep  rep   rep  reps 0  sg13_lv_nmos w=5.76u l=0.13u ng=2
vreps reps  0    0.14
ecm   vcm   0    rep  0  1
"""
    text = f"""
vdd   vdd   0    {vsup}
vpd   pd    0    {levels['pd']}
vpdb  pdb   0    {levels['pdb']}
vset  settle  0  {levels['settle']}
vsetb settleb 0  {levels['settleb']}
{bias}
* source, 1 pF and 40 kohm per side
vsp   sp    0    dc 0 ac 0.5
vsn   sn    0    dc 0 ac -0.5
ccp   sp    inp  1p
ccn   sn    inn  1p
rbp   inp   vcm  40k
rbn   inn   vcm  40k

xdut  vdd 0 inp inn outp outn pd pdb vbn vbp vtn vtp vcm settle settleb gain_core {PARAMS}

* output buffer input, 0.5 pF into 20 fF and 40 kohm to 0.8 V
clp   outp  bp   0.5p
cln   outn  bq   0.5p
cbp   bp    0    20f
cbq   bq    0    20f
rlp   bp    vb   40k
rlq   bq    vb   40k
vb    vb    0    0.8
"""
    return text


AC_CONTROL = """
.control
ac dec 100 1e6 30e9
let h    = (v(outp) - v(outn)) / (v(inp) - v(inn))
let hs   = (v(outp) - v(outn)) / (v(sp) - v(sn))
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
let w = 2 * 3.14159265 * frequency
let y1 = (v(sp) - v(inp)) * j(w) * 1e-12 / v(inp)
let c1 = imag(y1) / w * 1e15
let y2 = (v(xdut.x1p) - v(xdut.g2p)) * j(w) * 0.9985e-12 / v(xdut.g2p)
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
    for node in ("x1p", "x1n", "vtail", "rtail", "outp", "cm1", "cm2", "vrg1", "vrg2", "tail1", "tail2", "a1p", "a2p", "g2p"):
        lines.append(f"echo \"NODE {node} $&v(xdut.{node})\"" if node != "outp" else "echo \"NODE outp $&v(outp)\"")
    for node in ("vcm", "vbn", "vbp", "vtn", "vtp"):
        lines.append(f"echo \"NODE {node} $&v({node})\"")
    lines += ["echo \"RESULT idd_ua $&i(vdd)\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Running
# ------------------------------------------------------------------------------

def run(name, text):
    HERE.mkdir(parents=True, exist_ok=True)
    init = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (HERE / ".spiceinit").write_text(init.read_text() + "set num_threads=1\n")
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


def ac(corner, code=8, temp=None, tag=None):
    current = 5e-6 * (0.6 + 0.05 * code)
    vsup = CORNERS[corner][3]
    name = tag or f"ac_{corner}_code{code}" + ("" if temp is None else f"_{temp}c")
    text = header(f"gain_core ac, {corner}, code {code}", corner, temp) + bench(vsup, current) + AC_CONTROL
    values = results(run(name, text))
    values["bw_mhz"] = values.get("bw_mhz", 0) / 1e6 if isinstance(values.get("bw_mhz"), float) else values.get("bw_mhz")
    return values


def op(corner, code=8, temp=None):
    current = 5e-6 * (0.6 + 0.05 * code)
    vsup = CORNERS[corner][3]
    text = header(f"gain_core op, {corner}, code {code}", corner, temp) + bench(vsup, current) + op_control(CORE.read_text())
    return run(f"op_{corner}_code{code}", text)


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
    text = header(f"gain_core power-down current, {corner}", corner) + bench(vsup, 5e-6, pd=True) + PD_CONTROL
    return results(run(f"pd_{corner}", text))


def offset_core(offset):
    """Copy of the core with a source in series with each Md source."""
    text = CORE.read_text()
    for stage in ("1", "2"):
        before = text
        text = re.sub(rf"(?m)^(xmd{stage}_\d+\s+vrg{stage}\s+vrg{stage}\s+)cm{stage}\b", rf"\g<1>mds{stage}", text)
        text = text.replace(f"xsense{stage}p", f"voff{stage}    mds{stage}  cm{stage}  {offset}\nxsense{stage}p", 1)
        if text.count(f"mds{stage}") < 3 or text == before:
            sys.exit(f"offset run: Md of stage {stage} not found in {CORE}")
    path = HERE / f"core_offset_{int(round(offset * 1000))}mv.sp"
    path.write_text(text)
    return path


def resistance(output):
    """Gyrator resistance per side from the Mr conductances at the op."""
    gds = {}
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("DEVICE") and fields[1].startswith(("xr1p", "xr2p")):
            gds.setdefault(fields[1][:3], 0.0)
            gds[fields[1][:3]] += float(fields[8])
    return {f"r{name[2]}_kohm": 1e-3 / value for name, value in gds.items()}


def offset_run(offset, corner="tt"):
    global CORE
    saved = CORE
    CORE = offset_core(offset) if offset else saved
    try:
        tag = f"{int(round(offset * 1000))}mv"
        values = ac(corner, tag=f"ac_offset_{tag}")
        vsup = CORNERS[corner][3]
        text = header(f"gain_core op, offset {tag}", corner) + bench(vsup, 5e-6) + op_control(CORE.read_text())
        values.update(resistance(run(f"op_offset_{tag}", text)))
    finally:
        CORE = saved
    return values


def headroom(corner="ss"):
    output = op(corner)
    rows = []
    skip = ("xr1", "xr2", "xneut", "xsn", "xsp", "xpu", "xpd")
    for line in output.splitlines():
        fields = line.split()
        if line.startswith("DEVICE") and not fields[1].startswith(skip):
            ids, vds, vdss = abs(float(fields[2])), abs(float(fields[3])), abs(float(fields[4]))
            rows.append((vds - vdss, fields[1], ids, vds, vdss))
    nodes = {line.split()[1]: line.split()[2] for line in output.splitlines()
             if line.startswith("NODE") and len(line.split()) > 2}
    return sorted(rows), nodes, resistance(output)


if __name__ == "__main__" and sys.argv[1] == "suite":
    report = []
    for code in (0, 8, 15):
        report.append((f"tt 27 C code {code}", ac("tt", code)))
    for temp in (-20, 85):
        report.append((f"tt {temp} C code 8", ac("tt", 8, temp)))
    report.append(("ss -20 C 1.08 V code 8", ac("ss", 8)))
    report.append(("ff 85 C 1.32 V code 8", ac("ff", 8)))
    for name, values in report:
        print(f"{name:24s} gain {values['g100_db']:6.2f} dB  from source {values['gsrc100_db']:6.2f} dB  "
              f"peak {values['peak_db']:5.2f} dB  bw {values['bw_mhz']:7.1f} MHz  "
              f"cin1 {values['cin1_ff']:5.1f} fF  cin2 {values['cin2_ff']:5.1f} fF  "
              f"stage1 {values['s1_db']:5.2f} dB {values['s1_bw']/1e6:6.0f} MHz  "
              f"stage2 {values['s2_db']:5.2f} dB {values['s2_bw']/1e6:6.0f} MHz", flush=True)
    for corner in ("ss", "tt"):
        rows, nodes, gyrator = headroom(corner)
        print(f"headroom {corner}: least margins")
        for row in rows[:8]:
            print(f"  {row[1]:12s} vds-vdss {row[0]*1e3:6.1f} mV  id {row[2]*1e6:7.2f} uA  vds {row[3]:.3f}  vdss {row[4]:.3f}")
        for stage, out in (("1", "x1p"), ("2", "outp")):
            print(f"  stage {stage}: output {float(nodes[out]):.4f} V, sense node {float(nodes['cm' + stage]):.4f} V, "
                  f"difference {(float(nodes[out]) - float(nodes['cm' + stage]))*1e3:.2f} mV")
        print(f"  gyrator resistance {gyrator}", flush=True)
    for offset in (0.0, 0.01, -0.01):
        values = offset_run(offset)
        print(f"offset {offset*1e3:+.0f} mV: R1 {values['r1_kohm']:.2f} k  R2 {values['r2_kohm']:.2f} k  "
              f"gain {values['g100_db']:.2f} dB  peak {values['peak_db']:.2f} dB  bw {values['bw_mhz']:.0f} MHz", flush=True)
    print(f"power-down ff: {power_down('ff')}")
    sys.exit(0)

if __name__ == "__main__":
    what = sys.argv[1]
    if what == "ac":
        corner = sys.argv[2]
        code = int(sys.argv[3]) if len(sys.argv) > 3 else 8
        temp = float(sys.argv[4]) if len(sys.argv) > 4 else None
        print(ac(corner, code, temp))
    elif what == "op":
        output = op(sys.argv[2])
        for line in output.splitlines():
            if line.startswith(("DEVICE", "NODE", "RESULT")):
                print(line)
