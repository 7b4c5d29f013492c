import argparse
import sys

from . import figures, studies
from .parameters import typical, typical_fast


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("study", nargs="?", choices=["figures", "slowdown"], default="figures")
    parser.add_argument("--seed", type=int, default=figures.SEED, help="seed of the thermal noise sequence")
    options = parser.parse_args(arguments)

    if options.study == "figures":
        try:
            print_figures(figures.run(typical(), options.seed))
        except figures.FigureError as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        return 0

    for label, blocks in (("typ", typical_fast()), ("slow_cold_estimate", studies.slow_cold_estimate())):
        for row in studies.loop_slowdown(blocks):
            scale = row.pop("cint_scale")
            print_figures({f"{label}_cint{scale}_{name}": value for name, value in row.items()})
    return 0


if __name__ == "__main__":
    sys.exit(main())
