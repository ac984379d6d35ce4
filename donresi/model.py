"""Model bench: the block runs on transistors give the real-number model its parameters.

Run by signoff as `python3 -m donresi.model`, once for each corner and mismatch sample.
"""
import sys

from .blocks import BlockError, print_parameters, run_blocks, setting


def main():
    figures = {}
    try:
        parameters = run_blocks(setting("SIGNOFF_DIR"), figures)
    except BlockError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print_parameters(parameters, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
