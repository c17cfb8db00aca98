"""Command line of the model"""

import sys

from model import spice
from model.output_error import ModelError


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in ("dc", "noise"):
        print("usage: python3 -m model dc|noise", file=sys.stderr)
        return 2
    try:
        env = spice.environment()
        if arguments[0] == "dc":
            from model import dc
            dc.report(env)
        else:
            from model import noise
            noise.report(env)
    except (spice.SimulationError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
