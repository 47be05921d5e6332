#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure

SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"


# ngspice drops the temperature coefficient of the kit's behavioural resistor
# body, and alterparam cannot reach the sheet resistance, so the corner's
# parameter file is copied with the sheet scaled by rtc_scale, which the deck
# sets at every temperature from the kit's own tc1 and tc2
def scaled_parameters(source: Path) -> str:
    text = source.read_text()
    pattern = re.compile(r"^\.param\s+" + SHEET + r"\s*=\s*\{([^}]*)\}.*$", re.MULTILINE)
    match = pattern.search(text)
    if match is None:
        raise SystemExit(f"error: {SHEET} not found in {source}")
    line = f".param {SHEET} = {{({match.group(1)})*rtc_scale}}"
    return pattern.sub(line, text, count=1) + "\n.param rtc_scale = 1\n"


def main() -> int:
    root = Path(__file__).resolve().parent.parent
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    netlist = os.environ["SIGNOFF_NETLIST"]

    lines = []
    replaced = 0
    for line in header:
        found = re.match(r"^\.include\s+(\S*parameters_res_\w+\.spice)\s*$", line)
        if found:
            copy = run / "res_parameters.spice"
            copy.write_text(scaled_parameters(Path(found.group(1))))
            line = f".include {copy}"
            replaced += 1
        lines.append(line)
    if replaced != 1:
        print(f"error: expected one resistor parameter file in the header, found {replaced}", file=sys.stderr)
        return 1

    name = sys.argv[1] if len(sys.argv) > 1 else "benches/tempco_rtc.sp"
    deck = (root / name).read_text().splitlines()
    body = [deck[0]] + lines + [f".include {netlist}", f".include {root / 'cells' / 'sisgap.spice'}"] + deck[1:]
    (run / "run.sp").write_text("\n".join(body) + "\n")
    (run / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")

    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    errors = [line for line in (result.stdout + result.stderr).splitlines() if re.match(r"^\s*error", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        print("error: ngspice failed, see run.log", *errors[:3], sep="\n", file=sys.stderr)
        return 1
    for line in result.stdout.splitlines():
        if re.match(r"^\w+ = \S+$", line.strip()) or line.startswith("gate:"):
            print(line.strip())

    # figures of the vector file that the deck wrote, for decks that write one
    bench = Path(name).stem
    if bench in measure.BENCHES:
        return measure.report(bench, run)
    return 0


if __name__ == "__main__":
    sys.exit(main())
