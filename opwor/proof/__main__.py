"""Ratio, static and corner proofs of the pseudo-NMOS NOR."""

import argparse
import os
import sys
from pathlib import Path

from opwor.proof import ratio, skew, static
from opwor.proof.run import ProofError, from_signoff
from opwor.template import ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m opwor.proof")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("ratio", help="low level of RATIO against its threshold, under signoff")
    commands.add_parser("static", help="supply current in every input state, under signoff")
    extra = commands.add_parser("corners", help="ratio margins at sf, fs and ff, 125 C, 1.20 V, for signoff to judge")
    extra.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "opwor_pseudo_nor8_1.spice"))
    extra.add_argument("--out", default=str(ROOT / "build" / "proof"))
    args = parser.parse_args(argv)

    try:
        if args.command == "corners":
            return corners(args)
        setup = from_signoff()
        {"ratio": ratio.prove, "static": static.prove}[args.command](setup)
    except ProofError as error:
        print(f"proof: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def corners(args):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ProofError("PDK_ROOT is not set")
    netlist = Path(args.netlist)
    if not netlist.is_file():
        raise ProofError(f"{netlist} is missing; run make extract first")
    skew.prove(pdk_root, netlist, Path(args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
