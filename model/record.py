import os
import sys

import numpy as np

from model.code_errors import ModelError

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import linearity  # noqa: E402

TRANSFER_FILE = "model_transfer.txt"


def worst_inl(path):
    try:
        current = linearity.read_transfer(path)
        _, inl = linearity.dnl_inl(current)
    except linearity.TransferError as error:
        raise ModelError(str(error)) from None
    return float(inl[int(np.argmax(np.abs(inl)))])


def sample_folders(folder, samples):
    return [os.path.join(folder, f"tt_sample_{sample}") for sample in range(1, samples + 1)]


def spread(values):
    magnitude = np.abs(np.asarray(values, dtype=float))
    if magnitude.size < 2:
        raise ModelError("a spread needs at least two samples")
    return {
        "worst": float(np.max(magnitude)),
        "median": float(np.median(magnitude)),
        "sigma": float(np.std(magnitude, ddof=1)),
        "beyond_2_lsb": int(np.sum(magnitude > 2.0)),
    }


def main(folder, samples):
    values = [worst_inl(os.path.join(path, TRANSFER_FILE)) for path in sample_folders(folder, samples)]
    for sample, value in enumerate(values, 1):
        print(f"sample {sample}: endpoint inl {value:+.3f} LSB at its worst code")
    figures = spread(values)
    print(f"max |inl| over {samples} samples: worst {figures['worst']:.3f} LSB, "
          f"median {figures['median']:.3f} LSB, standard deviation {figures['sigma']:.3f} LSB, "
          f"{figures['beyond_2_lsb']} samples beyond 2 LSB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: python3 -m model.record FOLDER SAMPLES", file=sys.stderr)
        sys.exit(2)
    try:
        main(sys.argv[1], int(sys.argv[2]))
    except (ModelError, ValueError) as error:
        print(f"record: {error}", file=sys.stderr)
        sys.exit(1)
