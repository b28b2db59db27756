"""Loop filter from the measured oscillator gain"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from montile import loop  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gain", type=float, help="oscillator gain at 3.0 GHz, Hz/V, from the vco bench")
    parser.add_argument("--divide", type=int, default=12)
    parser.add_argument("--pole", type=float, default=float("inf"), help="regulator pole, Hz")
    args = parser.parse_args()

    # Size R for 10 MHz at trim code 6, keeping the zero and C1/C2
    filt = loop.derive_filter(args.gain, args.divide, regulator_pole_hz=args.pole)
    print(f"R  = {filt.r_ohm:.0f} Ohm")
    print(f"C1 = {filt.c1_f * 1e12:.1f} pF")
    print(f"C2 = {filt.c2_f * 1e12:.2f} pF")

    # Check every trim code with the values as drawn
    drawn = loop.Loop(
        loop.pump_current(0), args.gain, args.divide,
        loop.FILTER_R_OHM, loop.FILTER_C1_F, loop.FILTER_C2_F, args.pole,
    )
    for code in range(16):
        trimmed = loop.with_code(drawn, code)
        print(
            f"code {code:2d}: bandwidth {loop.bandwidth(trimmed) / 1e6:5.2f} MHz, "
            f"phase margin {loop.phase_margin_deg(trimmed):4.1f} deg, peaking {loop.peaking_db(trimmed):4.2f} dB"
        )


if __name__ == "__main__":
    main()
