"""Paper KCL model of the SenseFET."""

# Equations (1) to (7) and (20) are those of "Linearized differential current
# sensor in low-voltage CMOS", written with the paper's symbols: K is the
# ratio of MP1 to MS, R the sense resistor and M3 the device that carries the
# sense current into R (M6 in this design).

from aracs.model import InputError, number

PAPER_PEAK_CURRENT = 0.6


# Section 2.3, equation (1)
def switch_current(i_ms, k):
    """i_DSMP1 = K i_DSMS."""
    return number("K", k, positive=True) * number("i_DSMS", i_ms)


# Section 2.3, equation (2)
def inductor_current(i_mp1, i_m1b):
    """i_L = i_DSMP1 - i_DSM1B."""
    return number("i_DSMP1", i_mp1) - number("i_DSM1B", i_m1b)


# Section 2.3, equation (3)
def sense_branch_current(i_ms, i_m1a):
    """i_DSM3 = i_DSMS - i_DSM1A."""
    return number("i_DSMS", i_ms) - number("i_DSM1A", i_m1a)


# Section 2.3, equation (4)
def sense_unit_current(i_l, i_m1b, k):
    """i_DSMS = (i_L + i_DSM1B) / K."""
    return (number("i_L", i_l) + number("i_DSM1B", i_m1b)) / number("K", k, positive=True)


# Section 2.3, equation (5)
def sense_branch_current_from_load(i_l, i_m1b, i_m1a, k):
    """i_DSM3 = i_L / K + i_DSM1B / K - i_DSM1A."""
    k = number("K", k, positive=True)
    return number("i_L", i_l) / k + number("i_DSM1B", i_m1b) / k - number("i_DSM1A", i_m1a)


# Section 2.3, equation (6)
def sense_voltage(r, i_m3):
    """v_sense = R i_DSM3."""
    return number("R", r, positive=True) * number("i_DSM3", i_m3)


# Section 2.3, equation (7)
def sense_voltage_approx(r, i_l, i_m1a, k):
    """v_sense ~ R (i_L / K - i_DSM1A), with i_DSM1B / K dropped."""
    k = number("K", k, positive=True)
    return number("R", r, positive=True) * (number("i_L", i_l) / k - number("i_DSM1A", i_m1a))


# Section 3.3, R_m from equation (7)
def transresistance(r, k):
    """R_m = R / K in V/A."""
    return number("R", r, positive=True) / number("K", k, positive=True)


# Section 3.3, equation (20)
def peak_current(v_l, t, inductance):
    """i_LMax = v_L t / L."""
    return (number("v_L", v_l) * number("t", t, nonnegative=True)
            / number("L", inductance, positive=True))


def solve(i_l, i_m1a, i_m1b, k, r):
    """Return every branch current and the sense voltage of equations (1) to (7)."""
    i_ms = sense_unit_current(i_l, i_m1b, k)
    i_mp1 = switch_current(i_ms, k)
    i_m3 = sense_branch_current(i_ms, i_m1a)
    return {
        "i_MS": i_ms,
        "i_MP1": i_mp1,
        "i_L": inductor_current(i_mp1, i_m1b),
        "i_M3": i_m3,
        "i_M3_eq5": sense_branch_current_from_load(i_l, i_m1b, i_m1a, k),
        "v_sense": sense_voltage(r, i_m3),
        "v_sense_eq7": sense_voltage_approx(r, i_l, i_m1a, k),
        "R_m": transresistance(r, k),
    }


def peak_comparison(inductance=1e-6, voltage=1.2, frequency=10e6):
    """Compare the 600 mA of section 3.3 with equation (20) over half a period."""
    frequency = number("frequency", frequency, positive=True)
    voltage = number("voltage", voltage, positive=True)
    on_time = 0.5 / frequency
    computed = peak_current(voltage, on_time, inductance)
    if computed <= 0:
        raise InputError("peak current must be positive")
    return {
        "claimed": PAPER_PEAK_CURRENT,
        "computed": computed,
        "on_time": on_time,
        "claim_over_computed": PAPER_PEAK_CURRENT / computed,
        "time_for_claim": PAPER_PEAK_CURRENT * inductance / voltage,
    }
