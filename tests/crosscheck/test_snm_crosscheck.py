# ---------------------------------------------------------------------------
# test_snm_crosscheck.py   noise-source SNM against the signed-off butterfly
# ---------------------------------------------------------------------------
from phabit.snm import noise_snm
from phabit.values import ROOT, VALUES, signed_off

WORK = ROOT / "build" / "crosscheck" / "snm_noise_tt"
HOLD_WORK = ROOT / "build" / "crosscheck" / "snm_noise_hold_tt"
TOLERANCE_MV = 5.0


def test_noise_sources_agree_with_butterfly(extracted_bitcell):
    butterfly_mv = signed_off(VALUES, "read_snm", "mV")
    low, high = noise_snm(extracted_bitcell, WORK, process="tt", vdd=0.9, temp=27)
    noise_mv = min(low, high) * 1000
    assert abs(noise_mv - butterfly_mv) <= TOLERANCE_MV, (
        f"noise sources give {noise_mv:.2f} mV (lobes {low * 1000:.2f} and "
        f"{high * 1000:.2f} mV), signed-off read_snm at tt is {butterfly_mv:.2f} mV")


def test_noise_sources_agree_with_hold_butterfly(extracted_bitcell):
    butterfly_mv = signed_off(VALUES, "bitcell_hold_snm", "mV")
    low, high = noise_snm(extracted_bitcell, HOLD_WORK, process="tt", vdd=0.9, temp=27, hold=True)
    noise_mv = min(low, high) * 1000
    assert abs(noise_mv - butterfly_mv) <= TOLERANCE_MV, (
        f"noise sources give {noise_mv:.2f} mV (lobes {low * 1000:.2f} and "
        f"{high * 1000:.2f} mV), signed-off hold SNM at tt is {butterfly_mv:.2f} mV")
