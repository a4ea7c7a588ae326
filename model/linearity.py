"""Linearity bench with the fitted model in place of the amplifier, from a finished model run."""
import os
import shutil
import subprocess
import sys

from measure.signals import MeasureError
from model.bench import run_ngspice


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 model/linearity.py MODEL_RUN_FOLDER", file=sys.stderr)
        return 2
    source = os.path.join(arguments[0], "model")
    if not os.path.isfile(os.path.join(source, "cells.spice")):
        print(f"{source} holds no model netlist; run the model bench first", file=sys.stderr)
        return 1
    root = os.getcwd()
    folder = os.path.join(arguments[0], "linearity")
    os.makedirs(folder, exist_ok=True)
    for name in (".spiceinit", "cells.spice"):
        shutil.copyfile(os.path.join(source, name), os.path.join(folder, name))

    # The bench's title stays first and the corner follows it inline, because
    # the post reads the supply from the deck that ran.
    with open(os.path.join(source, "header.spice")) as handle:
        header = handle.read()
    with open(os.path.join(root, "bench", "linearity.sp")) as handle:
        title, body = handle.read().split("\n", 1)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"{title}, model amplifier\n{header}.include cells.spice\n{body}")

    try:
        run_ngspice(folder, "run.sp", 30)
    except MeasureError as error:
        print(error, file=sys.stderr)
        return 1
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    return subprocess.run([sys.executable, "-m", "measure.post", "linearity"], env=environment).returncode


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
