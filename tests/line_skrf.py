# ------------------------------------------------------------------------
# line_skrf.py    scikit-rf microstrip figures for line.test
# ------------------------------------------------------------------------
#
# usage: python3 tests/line_skrf.py W H T ER   (metres)
# prints z0 in ohm, l in H/m and c in F/m, one "name value" a line

import sys
import warnings

import numpy as np
import skrf
from skrf.media import MLine


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: line_skrf.py W H T ER")
    w, h, t, er = (float(word) for word in arguments)

    # Quasi-static Hammerstad and Jensen: no dispersion, no dielectric model
    frequency = skrf.Frequency(1, 1, 1, unit="GHz")
    with warnings.catch_warnings():
        # The conductor loss is not read, so its validity warning is dropped
        warnings.filterwarnings("ignore", message="Conductor loss calculation invalid")
        line = MLine(frequency=frequency, w=w, h=h, t=t, ep_r=er, tand=0,
                     model="hammerstadjensen", disp="none",
                     diel="frequencyinvariant", compatibility_mode="qucs")

    omega = 2 * np.pi * frequency.f[0]
    z0 = np.real(line.z0_characteristic[0])
    beta = np.imag(line.gamma[0])
    print(f"z0 {z0:.9g}")
    print(f"l {z0 * beta / omega:.9g}")
    print(f"c {beta / (z0 * omega):.9g}")


if __name__ == "__main__":
    main(sys.argv[1:])
