# ----------------------------------------------------------------------------
# driver.py    bench cascode driver element values
# ----------------------------------------------------------------------------
import math

from coabias.templates import render

CARRIER_HZ = 1.85e9
TANK_Q     = 3.0

# The CS width and the load put the compression of the transfer curve at a
# 0.70 V bias near 0.85 V, inside the nominal drive's swing, as in the
# driver of the reference paper (section II.C).
DRIVER = {
    "cs_w":     5,         # um per finger, nfet_01v8_lvt
    "cs_l":     0.35,
    "cs_m":     10,
    "cg_w":     5,         # um per finger, nfet_01v8
    "cg_l":     0.15,
    "cg_m":     10,
    "load_ohm": 1000,
    "block_c":  "20p",
}


def driver_values():
    """Element values of the driver, with the tank tuned to the carrier."""
    reactance = DRIVER["load_ohm"] / TANK_Q
    omega = 2 * math.pi * CARRIER_HZ
    values = dict(DRIVER)
    values["tank_l"] = f"{reactance / omega * 1e9:.3f}n"
    values["tank_c"] = f"{1 / (omega * reactance) * 1e12:.4f}p"
    return values


# ----------------------------------------------------------------------------
# Injection deck
# ----------------------------------------------------------------------------
# The driver alone under two tones, with eq. (1) of the reference paper
# (section II.B) added to its CS gate bias by an ideal source. Its output is
# written over whole periods of the two-tone signal, one envelope period
# after the start, and read by coabias.post.imd3.trace_sidebands.

INJECTION_STEP = "25p"


def injection_deck(header, bias, inj_b, inj_r, tone_v=0.20, spacing=5e6, periods=2, step=INJECTION_STEP):
    start = 1 / spacing
    stop = start + periods / spacing
    return render("study_injection.sp.j2", header=header, driver=driver_values(), bias=bias,
                  inj_b=inj_b, inj_r=inj_r, tone_v=tone_v, spacing=spacing, carrier=CARRIER_HZ,
                  step=step, start=start, stop=stop)
