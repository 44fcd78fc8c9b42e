import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from rotatingtap import array, mismatch  # noqa: E402
from rotatingtap.noise import TAP_UNITS, UNIT_SIDE  # noqa: E402


def main():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("SIGNOFF_DIR is not set")
        log = (Path(folder) / "run.log").read_text()
        caps = array.read_capacitances(log)
        worst_pair, asymmetry = array.asymmetry(array.read_parasitics(log))
        weights = array.weights(caps)
        dc_p, dc_n = array.dc_weights(caps)
        atten = array.atten_db(weights)
        ratio = array.stopband_ratio(weights)

        # PREDICTED SPREAD
        cap = os.environ.get("SIGNOFF_CAP") or "typ"
        sigma_unit = mismatch.unit_sigma(UNIT_SIDE, UNIT_SIDE, mismatch.kit_folder(), cap)
        sigma_re, sigma_im = mismatch.residual_sigma(TAP_UNITS, sigma_unit)
    except (OSError, ValueError) as error:
        print(f"array_post: {error}", file=sys.stderr)
        return 1

    if array.below_resolution(weights):
        print(f"note: the fs/3 residual is below {array.RESOLUTION:g} of the DC gain, "
              f"so atten_db is a lower bound")
    print(f"atten_db = {atten:.4f}")
    for k, g in enumerate(weights):
        print(f"weight{k} = {g:.10f}")
    print(f"cf_ff = {sum(caps.cf) / 2 * 1e15:.6f}")
    print(f"dc_weight_p = {dc_p:.7f}")
    print(f"dc_weight_n = {dc_n:.7f}")
    print(f"dc_weight = {array.dc_weight(caps):.7f}")
    print(f"sigma_unit = {sigma_unit:.6e}")
    if asymmetry > 0:
        print(f"note: the P and N halves differ most in the {worst_pair}")
    else:
        print("note: the P and N halves agree in every mirror pair")
    print(f"asymmetry_ff = {asymmetry * 1e15:.6f}")
    print(f"re_norm = {ratio.real / sigma_re:.6f}")
    print(f"im_norm = {ratio.imag / sigma_im:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
