"""Tuning loop logic bench"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from licpoly import logic  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Run the tuning loop's logic bench in Icarus.")
    parser.add_argument("--require-pass", action="store_true",
                        help="exit 1 when any check of the bench fails")
    arguments = parser.parse_args()

    # Work in signoff's run folder, or in build/ outside signoff
    folder = Path(os.environ.get("SIGNOFF_DIR") or logic.ROOT / "build" / "tune_logic")
    folder.mkdir(parents=True, exist_ok=True)

    # Compile and run the bench
    print(f"tune_logic bench: compiling in {folder}", flush=True)
    program = logic.compile_bench(folder)
    print("tune_logic bench: running vvp", flush=True)
    failures = logic.run_bench(program, folder)

    # Print the figure
    print(f"failures = {failures}")
    if arguments.require_pass and failures:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except logic.LogicError as error:
        print(f"tune_logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
