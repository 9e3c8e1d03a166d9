import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import flow as reports  # noqa: E402

STAGES = "ihp-sg13g2/nelquo_logic/base"


def read(path):
    if not path.is_file():
        raise reports.ReportError(f"{path} is missing")
    return path.read_text()


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "bench" / "flow")).resolve()
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)

    began = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT, stdout=log,
                             stderr=subprocess.STDOUT)
    wall = time.monotonic() - began
    if run.returncode:
        raise RuntimeError(f"flow/run.sh exited with {run.returncode} after {wall:.0f} s, see {folder / 'flow.log'}")

    slacks = reports.corner_slacks(read(work / "reports" / STAGES / "6_corners.rpt"))
    drc, antenna = reports.route_violations(read(work / "logs" / STAGES / "5_2_route.log"))
    derate = reports.derate_pct(read(work / "reports" / STAGES / "6_corners.sdc"))
    cells, area = reports.block_size(read(work / "logs" / STAGES / "6_report.json"))

    print(f"flow: rtl/ through the kit's OpenROAD flow for ihp-sg13g2 to a routed block, "
          f"{os.environ.get('FLOW_THREADS', '3')} threads, wall time {wall / 60:.1f} min")
    print("slack after routing from the extracted parasitics, each corner timed on its own Liberty "
          "(slow 1.08 V 125 C, fast 1.32 V -40 C); derate as the final timing session applied it")
    print(f"routing: {drc} violations after detailed routing, {antenna} nets with antenna violations")
    print(f"route_violations = {drc + antenna}")
    for check in reports.CHECKS:
        for corner in reports.CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.4f}")
    print(f"derate_pct = {derate:.2f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"wall_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (reports.ReportError, RuntimeError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
