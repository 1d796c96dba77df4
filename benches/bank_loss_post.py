# Bank loss at the LO
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from dawnotch import tonefit  # noqa: E402

LO = 1.0e9
SOURCE = 0.01


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    gains = {}
    for case in ("bank", "extra"):
        try:
            plus = tonefit.read_wrdata(folder/f"{case}_plus.txt")
            minus = tonefit.read_wrdata(folder/f"{case}_minus.txt")
            fit = tonefit.fit_pair(plus, minus, [LO], LO)
        except tonefit.FitError as error:
            print(f"bank_loss: {error}", file=sys.stderr)
            return 1
        gains[case] = tonefit.transducer_gain_db(fit.phasor(LO), SOURCE)

    # loss of the through line with the bank across it, and what 1 pF more at N costs
    print(f"shunt_loss_db = {-gains['bank']:.4f}")
    print(f"charge_sharing_db_per_pf = {gains['bank'] - gains['extra']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
