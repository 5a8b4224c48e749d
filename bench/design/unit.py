"""Unit transconductor at each corner's locked V_TUNE: operating point and static two-tone IM3.

The unit runs on the real bias block with its outputs held at vcm. The locked Gm per unit is
w0 C_u times the trim ratio (0.92 + 0.01 k), with C_u the 30 um x 30 um MIM capacitor at the
corner. V_TUNE is found from a sweep, then the DC transfer at that V_TUNE gives the IM3 of two
tones of 30 mV peak differential each.

    python3 bench/design/unit.py [corner ...]
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.getcwd(), "bench", "design"))
import common  # noqa: E402
from micora.spice import read_wrdata, run_ngspice  # noqa: E402

F0 = 2e6
CODES = tuple(int(c) for c in os.environ.get("UNIT_CODES", "0,8,15").split(","))
CELL = os.environ.get("UNIT_CELL", os.path.join(common.CELLS, "transconductor.spice"))
TONE = 0.03
DEVICE_N = "msky130_fd_pr__nfet_01v8"
DEVICE_P = "msky130_fd_pr__pfet_01v8"


def deck(corner, body, control):
    return f"""Unit transconductor, {corner}
.include {common.HEADERS}/hdr_{corner}.spice
.include {CELL}
.include {common.CELLS}/bias.spice
vdd vdd 0 {{vdd}}
vddu vddu 0 {{vdd}}
vss vss 0 0
xbias vss vbn vbs vbnc vbp vbpc vcm vpre vtune vdd vss bias
vt vtune 0 1.2
vd vd 0 0
einp inp vcmx vd 0 0.5
einn inn vcmx vd 0 -0.5
ecm vcmx 0 vcm 0 1
voutp outp vcmx 0
voutn outn vcmx 0
xdut inp inn outp outn outp outn vtune vcm vbn vbs vbnc vbp vbpc vddu vss transconductor units=1
{body}
.control
set num_threads=1
{control}
.endc
.end
"""


def locked_vtune(corner, path):
    """Gm against V_TUNE, and the MIM unit capacitance at the corner."""
    body = "vc c 0 dc 0 ac 1\nxc c 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30"
    control = """ac lin 1 2meg 2meg
let cu = -imag(i(vc))/(2*pi*2e6)
print cu
dc vd -0.002 0.002 0.002 vt 0.7 1.89 0.005
let idiff = (i(voutn) - i(voutp))/2
set wr_singlescale
set wr_vecnames
wrdata sweep.txt idiff"""
    log = run_ngspice(deck(corner, body, control), path, "sweep")
    cu = float([ln for ln in log.splitlines() if ln.strip().startswith("cu")][0].split("=")[1])
    data = read_wrdata(os.path.join(path, "sweep.txt"))
    idiff = data["idiff"].reshape(-1, 3)
    vt = 0.7 + 0.005 * np.arange(idiff.shape[0])
    gm = (idiff[:, 2] - idiff[:, 0]) / 0.004
    return cu, vt, np.abs(gm)


def im3_dbc(vd, idiff):
    """Static two-tone IM3 through the DC transfer (Chebyshev fit over +-0.1 V)."""
    keep = np.abs(vd) <= 0.1
    fit = np.polynomial.chebyshev.Chebyshev.fit(vd[keep], idiff[keep], 13)
    n = 1024
    t = np.arange(n)
    v = TONE * (np.cos(2 * np.pi * 19 * t / n) + np.cos(2 * np.pi * 21 * t / n))
    spectrum = np.abs(np.fft.rfft(fit(v)))
    return 20 * np.log10(max(spectrum[17], spectrum[23]) / spectrum[19])


def operating_point(corner, path, vtunes):
    lines = []
    names = {
        "gm1": f"@m.xdut.xm1a.{DEVICE_N}[gm]",
        "id1": f"@m.xdut.xm1a.{DEVICE_N}[id]",
        "tail": f"@m.xdut.xm3a.{DEVICE_N}[id]",
        "tail_vds": "v(xdut.src_p)",
        "tail_vdsat": f"@m.xdut.xm3a.{DEVICE_N}[vdsat]",
        "gds2": f"@m.xdut.xm2.{DEVICE_N}[gds]",
        "vth2": f"@m.xdut.xm2.{DEVICE_N}[vth]",
        "top": f"@m.xdut.xm6a.{DEVICE_P}[id]",
        "cmfb": f"@m.xdut.xm7a.{DEVICE_P}[id]",
        "top_vds": "v(vddu) - v(xdut.fold_p)",
        "top_vdsat": f"@m.xdut.xm6a.{DEVICE_P}[vdsat]",
        "sink": f"@m.xdut.xm5a.{DEVICE_N}[id]",
        "sink_vds": "v(xdut.sink_p)",
        "sink_vdsat": f"@m.xdut.xm5a.{DEVICE_N}[vdsat]",
        "icm": "(i(voutp) + i(voutn))/2",
        "iunit": "-i(vddu)",
        "vcm": "v(vcm)",
        "cm_a": "v(xdut.cm_a)",
        "sense_tail": f"@m.xdut.xm10a.{DEVICE_N}[id]",
        "sense_vdsat": f"@m.xdut.xm10a.{DEVICE_N}[vdsat]",
    }
    for k, vt in enumerate(vtunes):
        lines.append(f"alter vt dc = {vt:.5f}")
        lines.append("op")
        for name, expr in names.items():
            lines.append(f"let {name}_{k} = {expr}")
            lines.append(f"echo \"{name}_{k} = $&{name}_{k}\"")
        lines.append("alter voutp dc = 0.01\nalter voutn dc = 0.01\nop")
        lines.append(f"let icm10_{k} = (i(voutp) + i(voutn))/2")
        lines.append(f"echo \"icm10_{k} = $&icm10_{k}\"")
        lines.append("alter voutp dc = 0\nalter voutn dc = 0")
        lines.append("dc vd -0.25 0.25 0.0005")
        lines.append("let idiff = (i(voutn) - i(voutp))/2")
        lines.append(f"wrdata transfer{k}.txt idiff")
    control = "set wr_singlescale\nset wr_vecnames\n" + "\n".join(lines)
    log = run_ngspice(deck(corner, "", control), path, "op")
    values = {}
    for line in log.splitlines():
        if " = " in line and "_" in line.split("=")[0]:
            key, value = line.split("=")[:2]
            try:
                values[key.strip()] = float(value.split()[0])
            except ValueError:
                pass
    results = []
    for k, vt in enumerate(vtunes):
        v = {name: values[f"{name}_{k}"] for name in list(names) + ["icm10"]}
        data = read_wrdata(os.path.join(path, f"transfer{k}.txt"))
        v["im3"] = im3_dbc(np.real(data["v-sweep"]) if "v-sweep" in data else np.linspace(-0.25, 0.25, len(data["idiff"])),
                           data["idiff"])
        v["vt"] = vt
        results.append(v)
    return results


def main(corners):
    for corner in corners:
        path = common.folder(os.path.join("unit" + os.environ.get("UNIT_TAG", ""), corner))
        cu, vt, gm = locked_vtune(corner, path)
        targets = [2 * np.pi * F0 * cu * (0.92 + 0.01 * code) for code in CODES]
        # Gm rises with V_TUNE; the first crossing from below is taken.
        vtunes = []
        for g in targets:
            k = int(np.argmax(gm > g))
            vtunes.append(float(vt[k - 1] + (g - gm[k - 1]) / (gm[k] - gm[k - 1]) * (vt[k] - vt[k - 1])))
        np.savetxt(os.path.join(path, "gm.txt"), np.c_[vt, gm])
        print(f"{corner}: C_u {cu * 1e12:.4f} pF, Gm {gm.min() * 1e6:.1f} to {gm.max() * 1e6:.1f} uS "
              f"over V_TUNE {vt[0]:.2f} to {vt[-1]:.2f} V")
        for code, g, v in zip(CODES, targets, operating_point(corner, path, vtunes)):
            gm1r = v["gm1"] / v["gds2"]
            vov = v["vt"] - v["tail_vds"] - v["vth2"]
            gmcm = (v["icm10"] - v["icm"]) / 0.01
            print(f"  code {code:2d} Gm {g * 1e6:5.2f} uS  V_TUNE {v['vt']:.3f} V  gm1 {v['gm1'] * 1e6:5.1f} uS  "
                  f"gm1R {gm1r:4.2f}  triode Vov {vov:.3f} V  IM3 {v['im3']:6.1f} dBc")
            print(f"          tail {v['tail'] * 1e6:.2f} uA (Vds {v['tail_vds']:.3f}, Vdsat {v['tail_vdsat']:.3f})  "
                  f"top {v['top'] * -1e6:.2f}+{v['cmfb'] * -1e6:.2f} uA (Vds {v['top_vds']:.3f}, Vdsat {abs(v['top_vdsat']):.3f})  "
                  f"sink {v['sink'] * 1e6:.2f} uA (Vds {v['sink_vds']:.3f}, Vdsat {v['sink_vdsat']:.3f})")
            print(f"          unit {v['iunit'] * 1e6:.2f} uA  vcm {v['vcm']:.3f} V  CM imbalance {v['icm'] * 1e9:.1f} nA  "
                  f"CMFB gm {gmcm * 1e6:.1f} uS  offset {-v['icm'] / gmcm * 1e3:.1f} mV")
            print(f"          sense tail {v['sense_tail'] * 1e6:.3f} uA (Vds {v['cm_a']:.3f}, Vdsat {v['sense_vdsat']:.3f})")


if __name__ == "__main__":
    main(sys.argv[1:] or common.CORNERS)
