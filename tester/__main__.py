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
                                     description="Unlock the test mode, read the pad at every trim code and choose the code nearest the nominal VREF.")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="model header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="core netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--order", choices=("up", "down"), default="up", help="order in which the codes are stepped")
    parser.add_argument("--code-file", help="where the chosen code is written (default FOLDER/trim_code.txt)")
    arguments = parser.parse_args(argv)

    for name in ("header", "netlist", "folder"):
        if not getattr(arguments, name):
            parser.error(f"--{name} is not given and its SIGNOFF_ variable is not set")
    codes = range(16) if arguments.order == "up" else range(15, -1, -1)

    try:
        code, found, nominal = run(arguments.header, arguments.netlist, arguments.folder, codes)
    except MeasurementError as problem:
        print(f"tester: {problem}", file=sys.stderr)
        return 1

    code_file = Path(arguments.code_file or Path(arguments.folder) / "trim_code.txt")
    code_file.parent.mkdir(parents=True, exist_ok=True)
    code_file.write_text(f"{code}\n")

    pad, vref = found[code]
    for each in sorted(found):
        print(f"reading code {each:2d}: pad {found[each][0]:.6f} V, vref {found[each][1]:.6f} V")
    print(f"chosen code {code} written to {code_file}")
    print(f"trim_code = {code}")
    print(f"pad_v = {pad:.6f}")
    print(f"vref_trimmed_v = {vref:.6f}")
    print(f"trim_error_pct = {100 * abs(vref - nominal) / nominal:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
