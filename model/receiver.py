import math

THERMAL_FLOOR_DBM_HZ = -174.0
BANDWIDTH_HZ = 2e6
MIN_SNR_DB = 10.0
NEXT_STAGE_NF_DB = 15.0
STANDARD_DBM = -85.0  # IEEE 802.15.4 at 2.4 GHz
RS = 50.0


def db10(ratio):
    return 10 * math.log10(ratio)


def available_gain(emf_gain, z_out_real, rs=RS):
    """G_A = |v_out,open / v_emf|² Rs / Re(Zout)."""
    if z_out_real <= 0:
        raise ValueError(f"output resistance must be positive, it is {z_out_real:g} ohm")
    return abs(emf_gain) ** 2 * rs / z_out_real


def friis(f_lna, gain, nf_next_db=NEXT_STAGE_NF_DB):
    return f_lna + (10 ** (nf_next_db / 10) - 1) / gain


def sensitivity_dbm(f_receiver, bandwidth_hz=BANDWIDTH_HZ, snr_db=MIN_SNR_DB):
    return THERMAL_FLOOR_DBM_HZ + db10(bandwidth_hz) + db10(f_receiver) + snr_db


def sensitivity(f_lna, emf_gain, z_out_real, pin_gain):
    """Judged sensitivity through the available gain, and the seed paper's figure through the
    pin voltage gain squared, which refers the next stage as if its input were 50 ohm."""
    judged = sensitivity_dbm(friis(f_lna, available_gain(emf_gain, z_out_real)))
    voltage_convention = sensitivity_dbm(friis(f_lna, abs(pin_gain) ** 2))
    return judged, voltage_convention
