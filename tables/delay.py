#!/usr/bin/env python3
"""Delay tables of the channel's timing blocks, by ngspice transients at the typical corner, 27 C.

- tables/delay_oneshot.csv: the one-shot's reset width T_r (RST high, at VDD/2) against the timing
  current I_OS and the MOS capacitor C_H. I_OS is mirrored 1:1 from I_REF, so I_REF is swept; C_H is
  the gate area of the one-shot's device xmch (W swept at its drawn L, in a copy of the netlist).
  The one-shot runs from hokdet_bias with its channel loads (bench/inc/oneshot_loads.inc), fired at
  6 us, after its power-on reset has released at every I_REF swept.
The solver options are the sign-off configuration's ([spice] options in signoff/hokdet.toml).
- tables/delay_comp.csv: the comparator's delay T_d against the slope of its input ramp, from the
  ramp's crossing of the static trip point (from a DC sweep) to OUT at VDD/2, loaded by the one-shot's
  input gate, as in the comp bench.
Generated files: rerun `make tables` rather than editing them.
"""
import csv
import os
import re
import subprocess
import sys
import tempfile
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
OPTIONS = tomllib.loads((ROOT / "signoff/hokdet.toml").read_text())["spice"]["options"]
HEADER = f"""
.lib {PDK}/models/cornerMOShv.lib mos_tt
.lib {PDK}/models/cornerCAP.lib cap_typ
.param vdd=3.3
.temp 27
.option {OPTIONS}
"""
IREF_UA = (0.5, 0.75, 1.0, 1.5, 2.0)
CH_W_UM = (3.0, 4.5, 6.0, 7.5, 9.0)
RAMPS_V_PER_US = (0.005, 0.01, 0.03, 0.1, 0.3, 0.5, 1.0)
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def run(work, name, text):
    (work / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, capture_output=True, text=True)
    out = done.stdout + done.stderr
    if done.returncode != 0 or re.search(r"(?m)^\s*(Error|ERROR)\b|failed!|Timestep too small", out):
        sys.exit(f"delay.py: ngspice failed in {name}:\n{out[-3000:]}")
    return {key: float(value) for key, value in VALUE.findall(out)}


def oneshot_netlist(work, ch_w_um):
    text = (ROOT / "spice/hokdet_oneshot.spice").read_text()
    line = re.compile(r"(?m)^(xmch\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_nmos\s+w=)([\d.]+)u")
    if not line.search(text):
        sys.exit("delay.py: the one-shot's C_H device xmch was not found in spice/hokdet_oneshot.spice")
    path = work / f"oneshot_ch{ch_w_um}.spice"
    path.write_text(line.sub(lambda m: f"{m[1]}{ch_w_um}u", text))
    return path


def ch_l_um():
    match = re.search(r"(?m)^xmch\s.*\sl=([\d.]+)u", (ROOT / "spice/hokdet_oneshot.spice").read_text())
    if not match:
        sys.exit("delay.py: the one-shot's C_H device xmch has no l in spice/hokdet_oneshot.spice")
    return float(match[1])


def t_r(work, iref_ua, ch_w_um):
    loads = (ROOT / "bench/inc/oneshot_loads.inc").read_text()
    deck = f"""T_r at I_REF {iref_ua} uA, C_H W {ch_w_um} um
{HEADER}
.include {ROOT}/spice/hokdet_bias.spice
.include {oneshot_netlist(work, ch_w_um)}
vdd VDD 0 pwl(0 0 1u {{vdd}})
vref VREF 0 pwl(0 0 1u 1.0)
iref VDD IREF pwl(0 0 1u {iref_ua}u)
rref VDD IREF 1G
xb VDD 0 IREF IBOTA IBCUP IBCDN IT hokdet_bias
xdota IBOTA IBOTA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xdcup IBCUP IBCUP VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xdcdn IBCDN IBCDN VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xos VDD 0 CUP CDN IT RST RSTB RSTF UP DN hokdet_oneshot
vcup CUPS 0 pwl(0 0 6u 0 6.001u {{vdd}} 6.041u {{vdd}} 6.042u 0)
rcup CUPS CUP 1k
vcdn CDNS 0 0
rcdn CDNS CDN 1k
{loads}
.control
tran 1n 8u
meas tran t_up when v(RST)=1.65 rise=1 td=5.9u
meas tran t_dn when v(RST)=1.65 fall=1 td=5.9u
let t_r_ns = (t_dn - t_up)*1e9
print t_r_ns
.endc
.end
"""
    return run(work, "tr", deck)["t_r_ns"]


def t_d(work, slope):
    span = 0.04  # volts of ramp around the trip point
    t_ramp = span / slope * 1e-6
    deck = f"""comparator delay at {slope} V/us
{HEADER}
.include {ROOT}/spice/hokdet_bias.spice
.include {ROOT}/spice/hokdet_comp.spice
vdd VDD 0 {{vdd}}
iref VDD IREF 1u
rref VDD IREF 1G
xb VDD 0 IREF IBOTA IBCUP IBCDN IT hokdet_bias
xdota IBOTA IBOTA VDD VDD sg13_hv_pmos w=4u l=2u ng=2
xdcdn IBCDN IBCDN VDD VDD sg13_hv_pmos w=2u l=2u ng=1
xdit IT IT VDD VDD sg13_hv_pmos w=2u l=4u ng=1
vvh VHS 0 1.2
rvh VHS INN 1k
cvh INN 0 10n
vin INS 0 dc 1.17 pwl(0 1.17 1u 1.17 {1e-6 + t_ramp} {1.17 + span})
rin INS INP 1k
xc VDD 0 INP INN OUT IBCUP hokdet_comp
xl1 0 OUT 0 0 sg13_hv_nmos w=0.5u l=0.45u ng=1
xl2 VDD OUT VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1
.control
dc vin 1.17 1.21 0.0001
meas dc vtrip find v(INP) when v(OUT)=1.65 rise=1
set vt = "$&vtrip"
tran {min(t_ramp / 2000, 1e-9):.3e} {1e-6 + t_ramp + 0.3e-6}
meas tran t0 when v(INP)=$vt rise=1
meas tran t1 when v(OUT)=1.65 rise=1
let td_ns = (t1 - t0)*1e9
print td_ns
.endc
.end
"""
    return run(work, "td", deck)["td_ns"]


def write(name, rows, note):
    path = ROOT / "tables" / name
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by tables/delay.py (make tables): {note}; do not edit\n")
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{name}: {len(rows)} points")


def main():
    with tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        osdi = sorted((PDK / "osdi").glob("*.osdi"))
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {p}\n" for p in osdi))
        rows = [{"i_os_ua": i, "c_h_w_um": w, "c_h_area_um2": w * ch_l_um(), "t_r_ns": f"{t_r(work, i, w):.1f}"}
                for w in CH_W_UM for i in IREF_UA]
        write("delay_oneshot.csv", rows, f"one-shot T_r against I_OS (= I_REF) and C_H (W at its drawn L {ch_l_um()} um), tt, 3.3 V, 27 C")
        rows = [{"ramp_v_per_us": s, "t_d_ns": f"{t_d(work, s):.1f}"} for s in RAMPS_V_PER_US]
        write("delay_comp.csv", rows, "comparator delay from its static trip point against the input ramp, tt, 3.3 V, 27 C")


if __name__ == "__main__":
    main()
