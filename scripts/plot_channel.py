#!/usr/bin/env python3
"""Plot the differential insertion loss of the channel routes from ngspice sweeps."""

import argparse
import pathlib
import sys
import tempfile

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import channel as measure  # noqa: E402
from measure import ngspice  # noqa: E402

MARK = 1.25e9
TITLE = "channel routes, model, 100 ohm differential reference"

# netlist, subcircuit and legend of each route
ROUTES = [
    ("channel.sp", "channel", "100 mm"),
    ("channel_200mm.sp", "channel_200mm", "200 mm"),
]

DECK = """{name} insertion loss
.include {channel}
vp sp 0 dc 0 ac 0.5
vn sn 0 dc 0 ac -0.5
rsp sp inp 50
rsn sn inn 50
xch inp inn outp outn {name}
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn
ac lin 501 0 5g
let s21 = 2 * (v(outp) - v(outn))
wrdata s21.txt s21
quit
.endc
.end
"""


def sweep(folder, netlist, name):
    folder.mkdir()
    (folder / "loss.sp").write_text(DECK.format(channel=ROOT / "channel" / netlist, name=name))
    try:
        ngspice.run(folder, "loss.sp")
    except ngspice.SimulationError as error:
        sys.exit(str(error))
    result = folder / "s21.txt"
    if not result.exists():
        sys.exit(f"ngspice wrote no {result}")
    data = np.loadtxt(result, skiprows=1, ndmin=2)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def title(run):
    return f"{TITLE}\n{run}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=ROOT / "doc" / "channel_loss.png", type=pathlib.Path)
    parser.add_argument("--run", required=True, help="the run to name in the title, such as the commit of the netlists")
    args = parser.parse_args(argv)
    if not args.run.strip():
        parser.error("--run must name the run")

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    with tempfile.TemporaryDirectory() as folder:
        for (netlist, name, legend), color in zip(ROUTES, ("tab:blue", "tab:green")):
            freq, s21 = sweep(pathlib.Path(folder) / name, netlist, name)
            loss = -20 * np.log10(np.maximum(np.abs(s21), 1e-12))
            marked = measure.insertion_loss_db(freq, s21, MARK)
            axes.plot(freq / 1e9, loss, color=color, label=f"{legend}, {marked:.2f} dB at {MARK / 1e9:g} GHz")
            axes.plot(MARK / 1e9, marked, "o", color="tab:red")

    axes.set_xlim(0, 5)
    axes.set_ylim(0, None)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_title(title(args.run), fontsize=9)
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.out)

    # a 64-colour palette keeps the committed plot small
    Image.open(args.out).convert("RGB").quantize(64).save(args.out, optimize=True)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
