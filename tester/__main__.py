# ------------------------------------------------------------------------------
# tester/__main__.py   Command line of the production trim
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

from .measure import MeasurementError
from .procedure import run


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester",
                                     description="Unlock the test mode, read the pad at every VREF and then every VBOR trim code, "
                                                 "and choose the codes nearest the nominal VREF and VBOR.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="core netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--order", choices=("up", "down"), default="up", help="order in which the codes of both outputs are stepped")
    parser.add_argument("--code-file", help="where the chosen VREF code is written (default FOLDER/trim_code.txt)")
    parser.add_argument("--vbor-code-file", help="where the chosen VBOR code is written (default FOLDER/vbor_code.txt)")
    arguments = parser.parse_args(argv)

    for name in ("header", "netlist", "folder"):
        if not getattr(arguments, name):
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    codes = range(16) if arguments.order == "up" else range(15, -1, -1)

    def note(text):
        print(f"tester: {text}", file=sys.stderr, flush=True)

    try:
        result = run(arguments.header, arguments.netlist, arguments.folder, codes, note=note)
    except MeasurementError as problem:
        print(f"tester: {problem}", file=sys.stderr)
        return 1

    # Code files
    code_file = Path(arguments.code_file or Path(arguments.folder) / "trim_code.txt")
    vbor_code_file = Path(arguments.vbor_code_file or Path(arguments.folder) / "vbor_code.txt")
    try:
        for path, code in ((code_file, result.code), (vbor_code_file, result.vbor_code)):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f"{code}\n")
    except OSError as problem:
        print(f"tester: cannot write the chosen code: {problem}", file=sys.stderr)
        return 1

    # Readings and figures
    for each in sorted(result.found):
        print(f"reading code {each:2d}: pad {result.found[each][0]:.6f} V, vref {result.found[each][1]:.6f} V")
    for each in sorted(result.vbor_found):
        print(f"reading VBOR code {each:2d}: pad {result.vbor_found[each][0]:.6f} V, vbor {result.vbor_found[each][1]:.6f} V")
    print(f"chosen code {result.code} written to {code_file}")
    print(f"chosen VBOR code {result.vbor_code} written to {vbor_code_file}")

    pad, vref = result.found[result.code]
    vbor_pad, vbor = result.vbor_found[result.vbor_code]
    print(f"trim_code = {result.code}")
    print(f"pad_v = {pad:.6f}")
    print(f"vref_trimmed_v = {vref:.6f}")
    print(f"trim_error_pct = {100 * abs(vref - result.nominal) / result.nominal:.4f}")
    print(f"vbor_code = {result.vbor_code}")
    print(f"vbor_pad_v = {vbor_pad:.6f}")
    print(f"vbor_trimmed_v = {vbor:.6f}")
    print(f"vbor_trim_error_pct = {100 * abs(vbor - result.vbor_nominal) / result.vbor_nominal:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
