"""Sizing tables of npn13G2, sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim at one corner."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from enspex import spice  # noqa: E402

NPN_VCE = [0.8, 1.2]
NPN_IC = np.logspace(np.log10(10e-6), np.log10(4e-3), 31)
MOS_LENGTHS = [0.13, 0.2, 0.5]
MOS_WIDTH = 2.0
MOS_VDS = 0.6
MOS_VGS = np.round(np.arange(0.1, 1.2001, 0.025), 4)

# fT is read as f*|h21| where |h21| falls through this value, well above the beta corner
# and well below fT, so the single-pole roll-off holds and Cbc feedthrough is small.
FT_GAIN = 10.0

AC_LINE = "ac dec 20 1e3 1e13"


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"not set: {', '.join(missing)} (run through signoff sim)")
    header = Path(os.environ["SIGNOFF_HEADER"])
    if not header.exists():
        raise SystemExit(f"header missing: {header}")
    return header, Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_CORNER"]


def deck(folder, name, header, body, control):
    path = folder / f"{name}.sp"
    lines = [f"* {name} device table", f".include {header}", *body, ".control", *control, ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


def table(path, count):
    """wrdata table: columns of the count vectors, scale dropped."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * count or not np.all(np.isfinite(data)):
        raise spice.SimulationError(f"{path}: bad table shape {data.shape}, expected {2 * count} columns")
    return data[:, 0], data[:, 1::2]


def write_chunks(control, file_stem, vectors, chunk=40):
    """wrdata in pieces to keep every control line short."""
    files = []
    for index in range(0, len(vectors), chunk):
        name = f"{file_stem}_{index // chunk}.txt"
        control.append(f"wrdata {name} " + " ".join(vectors[index:index + chunk]))
        files.append((name, len(vectors[index:index + chunk])))
    return files


def read_chunks(folder, files):
    columns = []
    scale = None
    for name, count in files:
        path = folder / name
        if not path.exists():
            raise spice.SimulationError(f"table missing: {path}")
        scale, data = table(path, count)
        columns.append(data)
    return scale, np.hstack(columns)


def crossing_ft(frequency, gain):
    """f*|h21| where |h21| first falls through FT_GAIN, interpolated on log scales."""
    below = np.nonzero(gain <= FT_GAIN)[0]
    if len(below) == 0 or below[0] == 0:
        raise spice.SimulationError("|h21| never crosses the fT read-out gain inside the sweep")
    k = below[0]
    lf = np.interp(np.log(FT_GAIN), np.log([gain[k], gain[k - 1]]), np.log([frequency[k], frequency[k - 1]]))
    return np.exp(lf) * FT_GAIN


def unity_frequency(frequency, gain):
    below = np.nonzero(gain <= 1.0)[0]
    if len(below) == 0 or below[0] == 0:
        return np.nan
    k = below[0]
    return np.exp(np.interp(0.0, np.log([gain[k], gain[k - 1]]), np.log([frequency[k], frequency[k - 1]])))


def npn(folder, header):
    # pass 1: Ic against Vbe at each Vce
    body = []
    for j, vce in enumerate(NPN_VCE):
        body += [f"XQ{j} c{j} b 0 0 npn13G2", f"VC{j} c{j} 0 dc {vce}"]
    body.append("VB b 0 dc 0.7")
    control = ["dc VB 0.6 1.1 0.001"] + [f"let ic{j} = -i(vc{j})" for j in range(len(NPN_VCE))]
    sweep = write_chunks(control, "npn_sweep", [f"ic{j}" for j in range(len(NPN_VCE))])
    spice.run(deck(folder, "npn_sweep", header, body, control))
    vbe_grid, collector = read_chunks(folder, sweep)

    # pass 2: one device per bias point, all in one ac run
    points = [(vce, ic) for vce in NPN_VCE for ic in NPN_IC]
    body = []
    bases = []
    for k, (vce, ic) in enumerate(points):
        current = collector[:, NPN_VCE.index(vce)]
        if not np.all(np.diff(current) > 0) or current[-1] < ic or current[0] > ic:
            raise spice.SimulationError(f"Ic({vce} V) sweep does not span {ic:.3g} A monotonically")
        vbe = np.interp(np.log(ic), np.log(current), vbe_grid)
        bases.append(vbe)
        body += [f"XQ{k} c{k} b{k} 0 0 npn13G2", f"VB{k} b{k} 0 dc {vbe:.6f} ac 1", f"VC{k} c{k} 0 dc {vce}"]
    control = ["op"]
    for k in range(len(points)):
        control += [f"let ic{k} = -i(vc{k})", f"let ib{k} = -i(vb{k})"]
    operating = write_chunks(control, "npn_op", [f"{name}{k}" for k in range(len(points)) for name in ("ic", "ib")])
    control.append(AC_LINE)
    for k in range(len(points)):
        control += [f"let h{k} = mag(i(vc{k})/i(vb{k}))", f"let y{k} = mag(i(vc{k}))"]
    gains = write_chunks(control, "npn_h21", [f"h{k}" for k in range(len(points))])
    transfer = write_chunks(control, "npn_y21", [f"y{k}" for k in range(len(points))])
    spice.run(deck(folder, "npn_ac", header, body, control))

    _, currents = read_chunks(folder, operating)
    frequency, h21 = read_chunks(folder, gains)
    _, y21 = read_chunks(folder, transfer)
    rows = []
    for k, (vce, _) in enumerate(points):
        ic, ib = currents[0, 2 * k], currents[0, 2 * k + 1]
        rows.append([vce, ic * 1e3, bases[k], y21[0, k] * 1e3, ic / ib, h21[0, k],
                     crossing_ft(frequency, h21[:, k]) / 1e9, unity_frequency(frequency, h21[:, k]) / 1e9])
    return np.array(rows)


def mos(folder, header, kind):
    sign = 1 if kind == "nmos" else -1
    points = [(length, vgs) for length in MOS_LENGTHS for vgs in MOS_VGS]
    body = []
    for k, (length, vgs) in enumerate(points):
        body += [f"XM{k} d{k} g{k} 0 0 sg13_lv_{kind} w={MOS_WIDTH}u l={length}u",
                 f"VG{k} g{k} 0 dc {sign * vgs:.4f} ac 1", f"VD{k} d{k} 0 dc {sign * MOS_VDS}"]
    control = ["op"]
    operating = write_chunks(control, f"{kind}_op", [f"i(vd{k})" for k in range(len(points))])
    control.append(AC_LINE)
    for k in range(len(points)):
        control += [f"let h{k} = mag(i(vd{k})/i(vg{k}))", f"let y{k} = mag(i(vd{k}))"]
    gains = write_chunks(control, f"{kind}_h21", [f"h{k}" for k in range(len(points))])
    transfer = write_chunks(control, f"{kind}_y21", [f"y{k}" for k in range(len(points))])
    spice.run(deck(folder, f"{kind}_ac", header, body, control))

    _, currents = read_chunks(folder, operating)
    frequency, h21 = read_chunks(folder, gains)
    _, y21 = read_chunks(folder, transfer)
    rows = []
    for k, (length, vgs) in enumerate(points):
        drain = abs(currents[0, k])
        gm = y21[0, k]
        # deep in weak inversion |h21| is below the read-out gain from the first point, so fT stays blank
        ft = crossing_ft(frequency, h21[:, k]) / 1e9 if h21[0, k] > FT_GAIN else np.nan
        rows.append([length, vgs, drain / MOS_WIDTH * 1e6, gm / drain, gm * 1e3, ft])
    return np.array(rows)


def passives(folder, header):
    body = ["XR20 r20 0 0 rppd w=2u l=20u", "VR20 r20 0 dc 0.1",
            "XR10 r10 0 0 rppd w=2u l=10u", "VR10 r10 0 dc 0.1",
            "XC10 c10 0 cap_cmim w=10u l=10u", "VC10 c10 0 dc 0 ac 1",
            "XC20 c20 0 cap_cmim w=20u l=20u", "VC20 c20 0 dc 0 ac 1"]
    control = ["op", "let i20 = -i(vr20)", "let i10 = -i(vr10)", "wrdata passive_op.txt i20 i10", "ac lin 1 10e6 10e6",
               "let c10 = imag(-i(vc10))/(2*pi*10e6)", "let c20 = imag(-i(vc20))/(2*pi*10e6)",
               "wrdata passive_ac.txt c10 c20"]
    spice.run(deck(folder, "passives", header, body, control))
    _, current = table(folder / "passive_op.txt", 2)
    _, capacitance = table(folder / "passive_ac.txt", 2)
    r20, r10 = 0.1 / current[0, 0], 0.1 / current[0, 1]
    sheet = (r20 - r10) * 2.0 / 10.0
    ends = r20 - sheet * 20.0 / 2.0
    c10, c20 = capacitance[0]
    perimeter = (c20 - 4 * c10) / (80.0 - 4 * 40.0)
    area = (c10 - perimeter * 40.0) / 100.0
    return {"rppd_2x20_ohm": r20, "rppd_sheet_ohm_sq": sheet, "rppd_heads_w2_ohm": ends,
            "cmim_10x10_ff": c10 * 1e15, "cmim_area_ff_um2": area * 1e15, "cmim_perimeter_ff_um": perimeter * 1e15}


def save(path, corner, note, columns, rows, formats):
    lines = [f"# generated by benches/device_tables.py at {corner}", f"# {note}", ",".join(columns)]
    for row in rows:
        lines.append(",".join("" if np.isnan(value) else format(value, fmt) for value, fmt in zip(row, formats)))
    path.write_text("\n".join(lines) + "\n")


def save_passives(path, corner, values):
    """One row per corner, merged into the file so that every corner run keeps the others."""
    columns = ["corner", *values]
    rows = {}
    if path.exists():
        text = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
        if text and text[0].split(",") == columns:
            rows = {line.split(",")[0]: line for line in text[1:]}
    rows[corner] = ",".join([corner] + [f"{value:.5g}" for value in values.values()])
    order = sorted(rows, key=lambda name: (name != "tt", name))
    lines = [f"# generated by benches/device_tables.py at {', '.join(order)}",
             "# rppd w = 2 um from l = 10 and 20 um at 0.1 V, cap_cmim from 10x10 and 20x20 um at 10 MHz",
             ",".join(columns), *[rows[name] for name in order]]
    path.write_text("\n".join(lines) + "\n")


def peak(rows, vce):
    chosen = rows[rows[:, 0] == vce]
    k = int(np.argmax(chosen[:, 6]))
    if k in (0, len(chosen) - 1):
        raise spice.SimulationError(f"fT peak at Vce {vce} V lies on the edge of the current sweep")
    # parabola through the three points around the peak, on log current
    x = np.log(chosen[k - 1:k + 2, 1])
    a, b, c = np.polyfit(x, chosen[k - 1:k + 2, 6], 2)
    top = -b / (2 * a)
    return np.exp(top), c - b * b / (4 * a)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=os.environ.get("TABLES_OUT"),
                        help="also write the tables into this folder (doc/tables), default $TABLES_OUT")
    args = parser.parse_args()
    header, folder, corner = environment()
    folder.mkdir(parents=True, exist_ok=True)

    npn_rows = npn(folder, header)
    nmos_rows = mos(folder, header, "nmos")
    pmos_rows = mos(folder, header, "pmos")
    passive = passives(folder, header)

    targets = [folder] + ([Path(args.out)] if args.out else [])
    for target in targets:
        target.mkdir(parents=True, exist_ok=True)
        save(target / f"npn13g2_{corner}.csv", corner,
             f"npn13G2 Nx=1, bn and emitter at 0, self-heating on; ft_ghz is f*|h21| where |h21| = {FT_GAIN:g}, "
             "f_unity_ghz where |h21| = 1",
             ["vce_v", "ic_ma", "vbe_v", "gm_ms", "beta_dc", "beta_ac", "ft_ghz", "f_unity_ghz"],
             npn_rows, [".2f", ".5g", ".4f", ".5g", ".1f", ".1f", ".4g", ".4g"])
        for kind, rows, gate, drain in (("nmos", nmos_rows, "vgs", "vds"), ("pmos", pmos_rows, "vsg", "vsd")):
            save(target / f"sg13_lv_{kind}_{corner}.csv", corner,
                 f"sg13_lv_{kind} w={MOS_WIDTH:g}u ng=1, {drain} = {MOS_VDS} V, bulk at source; "
                 f"ft_ghz is f*|h21| where |h21| = {FT_GAIN:g}, blank where it stays below",
                 ["l_um", f"{gate}_v", "id_per_w_ua_um", "gm_over_id_per_v", "gm_ms", "ft_ghz"],
                 rows, [".2f", ".3f", ".5g", ".4g", ".5g", ".4g"])
        save_passives(target / "passives.csv", corner, passive)

    for vce in NPN_VCE:
        current, ft = peak(npn_rows, vce)
        label = f"{vce:.1f}".replace(".", "p")
        print(f"npn_peak_ft_ic_ma_vce{label} = {current:.4g}")
        print(f"npn_peak_ft_ghz_vce{label} = {ft:.4g}")
    print(f"rppd_sheet_ohm_sq = {passive['rppd_sheet_ohm_sq']:.4g}")
    print(f"cmim_area_ff_um2 = {passive['cmim_area_ff_um2']:.4g}")


if __name__ == "__main__":
    main()
