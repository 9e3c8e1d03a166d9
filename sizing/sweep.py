#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import ngspice as spice  # noqa: E402

CORNERS = {"tt": (1.20, 25), "ss": (1.14, 105), "ff": (1.26, -40)}
LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0]
WIDTH = 10.0
INVERTER_SIZES = [1, 2, 4, 8]


def ngspice(deck, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    try:
        return spice.run(folder, "deck.sp")[0]
    except spice.SimulationError as error:
        sys.exit(str(error))


def gmid_deck(corner, kind, length):
    vdd, temp = CORNERS[corner]
    sign = 1 if kind == "nmos" else -1
    device = f"@n.xm.nsg13_lv_{kind}"
    return f"""gm/id sweep {kind} l={length}u at {corner}
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vg g 0 0
vd d 0 {sign * vdd / 2}
xm d g 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u ng=1
.control
set num_threads=1
save {device}[ids] {device}[gm] {device}[gds] {device}[cgg] {device}[vth]
dc vg 0 {sign * vdd} {sign * 0.01}
wrdata table.txt abs({device}[ids]) {device}[gm] {device}[gds] {device}[cgg] abs({device}[vth])
.endc
.end
"""


def delay_deck(corner):
    vdd, temp = CORNERS[corner]
    chains = []
    for size in INVERTER_SIZES:
        stages = "\n".join(f"xn{size}_{k} n{size}_{k + 1} n{size}_{k} 0 0 sg13_lv_nmos w={0.5 * size}u l=0.13u\n"
                           f"xp{size}_{k} n{size}_{k + 1} n{size}_{k} vdd vdd sg13_lv_pmos w={1.0 * size}u l=0.13u"
                           for k in range(3))
        loads = "\n".join(f"xln{size}_{j} ld{size}_{j} n{size}_3 0 0 sg13_lv_nmos w={0.5 * size}u l=0.13u\n"
                          f"xlp{size}_{j} ld{size}_{j} n{size}_3 vdd vdd sg13_lv_pmos w={1.0 * size}u l=0.13u" for j in range(4))
        chains.append(f"vin{size} n{size}_0 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)\n{stages}\n{loads}")
    measures = "\n".join(f".meas tran tpr{size} trig v(n{size}_2) val={vdd / 2} fall=1 targ v(n{size}_3) val={vdd / 2} rise=1\n"
                         f".meas tran tpf{size} trig v(n{size}_2) val={vdd / 2} rise=1 targ v(n{size}_3) val={vdd / 2} fall=1"
                         for size in INVERTER_SIZES)
    return f"""fo4 inverter delay at {corner}
.lib cornerMOSlv.lib mos_{corner}
.temp {temp}
vdd vdd 0 {vdd}
{chr(10).join(chains)}
.tran 1p 3n
{measures}
.control
set num_threads=1
run
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/sizing")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    out = Path(parser.parse_args().out)
    corners = parser.parse_args().corners
    for corner in corners:
        rows = []
        for kind in ("nmos", "pmos"):
            for length in LENGTHS:
                folder = out / "runs" / f"{corner}_{kind}_{length}"
                ngspice(gmid_deck(corner, kind, length), folder)
                data = numpy.loadtxt(folder / "table.txt")
                vgs, ids, gm, gds, cgg, vth = (numpy.abs(data[:, k]) for k in (0, 1, 3, 5, 7, 9))
                for row in zip(vgs, ids, gm, gds, cgg, vth):
                    if row[1] > 1e-9:
                        rows.append((kind, length, *row))
        with open(out / f"gmid_{corner}.csv", "w") as table:
            table.write("device,l_um,vgs_v,id_per_um_a,gm_over_id,gm_over_gds,ft_ghz,vth_v\n")
            for kind, length, vgs, ids, gm, gds, cgg, vth in rows:
                table.write(f"{kind},{length},{vgs:.3f},{ids / WIDTH:.4e},{gm / ids:.3f},{gm / max(gds, 1e-15):.2f},"
                            f"{gm / (2 * numpy.pi * cgg) / 1e9:.2f},{vth:.4f}\n")
        text = ngspice(delay_deck(corner), out / "runs" / f"{corner}_delay")
        with open(out / f"delay_{corner}.csv", "w") as table:
            table.write("wn_um,wp_um,tp_rise_ps,tp_fall_ps\n")
            for size in INVERTER_SIZES:
                rise = float(text.split(f"tpr{size}")[1].split("=")[1].split()[0])
                fall = float(text.split(f"tpf{size}")[1].split("=")[1].split()[0])
                table.write(f"{0.5 * size},{1.0 * size},{rise * 1e12:.1f},{fall * 1e12:.1f}\n")
        print(f"{corner}: {out}/gmid_{corner}.csv {out}/delay_{corner}.csv")
        print((out / f"delay_{corner}.csv").read_text())


if __name__ == "__main__":
    main()
