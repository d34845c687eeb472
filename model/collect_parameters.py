"""Copies the model bench's fitted parameters of each corner into model/parameters/.

    python3 model/collect_parameters.py build/signoff/antil

The logic bench reads these copies, because benches share no results at run time.
"""

import os
import sys

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold")
NAME = "antil_model_parameters.svh"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: collect_parameters.py SIGNOFF_OUTPUT_FOLDER")
    source = os.path.join(sys.argv[1], "spec", "model")
    target = os.path.join(os.path.dirname(os.path.abspath(__file__)), "parameters")
    texts = {}
    for corner in CORNERS:
        path = os.path.join(source, corner, NAME)
        if not os.path.isfile(path):
            sys.exit(f"{path} is missing; the model bench has not run at {corner}")
        texts[corner] = open(path).read()
        if corner not in texts[corner].splitlines()[0].split():
            sys.exit(f"{path} does not say it was fitted at {corner}")
    os.makedirs(target, exist_ok=True)
    for corner, text in texts.items():
        with open(os.path.join(target, f"{corner}.svh"), "w") as handle:
            handle.write(f"// copied by model/collect_parameters.py from the model bench's spec/model/{corner}\n{text}")
        print(f"{corner}: {os.path.join(target, corner + '.svh')}")


if __name__ == "__main__":
    main()
