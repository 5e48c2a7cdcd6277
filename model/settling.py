import math

from model import deck

BAND_STEP = 0.075
PHASE_STEP = 2 * math.pi / 128


class SettlingError(RuntimeError):
    pass


def detuning(fin, gain_hz, zero, code):
    """Relative detuning 1 - fin / (2 f0) of the ring's law at a DAC code, f0 linear through fin/2 at zero."""
    return 1 - (fin / 2) / (fin / 2 + gain_hz * (code - zero))


def ring_parameters(fin, band, zero, gain_mhz, width, crossing, index, temp):
    """Parameters of the Verilog-A ring fitted to one corner's open-loop runs on transistors.

    f0 is linear in the DAC code with gain_mhz a code and meets fin/2 at the zero-detuning code, the one-sided
    locking range is width codes about zero detuning, and phase index index crosses at the ring's locked phase at
    the crossing code. The run holds the corner's temperature, so every slope is zero.
    """
    if not fin > 0 or not gain_mhz > 0 or not width > 0:
        raise SettlingError("fin, the DAC gain and the locking range must be positive")
    if not 0 <= index < 128:
        raise SettlingError(f"phase index {index} lies outside 0 to 127")
    gain = gain_mhz * 1e6
    f32 = fin / 2 + gain * (32 - zero)
    if not f32 > 0:
        raise SettlingError("the DAC law gives no positive f0 at code 32")
    lock = detuning(fin, gain, zero, zero + width)
    ratio = detuning(fin, gain, zero, crossing) / lock
    if not abs(ratio) < 1:
        raise SettlingError(f"the crossing code {crossing:.2f} lies outside the locking range")
    ring = {f"f0_b{b}": f32 * (1 + BAND_STEP) ** (b - band) for b in range(16)}
    for name in ("low", "mid", "high"):
        ring[f"g1_{name}"] = gain / f32
        ring[f"g2_{name}"] = 0.0
        ring[f"kt_{name}"] = 0.0
    ring |= {"gain_slope": 0.0, "tref": temp, "lock": lock, "lock_slope": 0.0, "centre": 0.0, "centre_slope": 0.0,
             "middle": lock, "middle_slope": 0.0, "crossing": math.asin(ratio) / 2, "cross_index": index,
             "cross_sign": 1, "phase_step": PHASE_STEP, "cross_drift": 0.0}
    return ring


def locked_theta(ring, fin, gain_mhz, zero, code):
    """The model's locked phase in radians at a DAC code (sin 2 theta = detuning / lock)."""
    ratio = detuning(fin, gain_mhz * 1e6, zero, code) / ring["lock"]
    if not abs(ratio) < 1:
        raise SettlingError(f"DAC code {code} lies outside the locking range")
    return math.asin(ratio) / 2


def settling_deck(title, ring, fin, temp, preset, theta_start, stop, coin_seed=None):
    """The model deck entered at acquisition from preset (band, dac, phase index), the ring started at theta_start
    radians. With coin_seed, the sampler reads a seeded random coin in place of the ring's phase."""
    points = [(0.0, fin / 1e9), (stop, fin / 1e9)]
    saves = ("v(theta)",)
    nodes = ["d_done", "d_lock", "d_finish", "inj_en"] + deck.DAC_BITS
    text = deck.deck(title, ring, None, points, [(0.0, temp), (stop, temp)], entry=1, preset=preset, stop=stop,
                     max_step=0.1e-9, vcd_nodes=nodes, saves=saves, start_phase=theta_start)
    if coin_seed is not None:
        sampler = "asign [samp] [samp_raw] sign\n"
        if text.count(sampler) != 1:
            raise SettlingError("the model deck has no single sampler sign bridge")
        period = 16 / fin
        text = text.replace(sampler, f"vcoin coin 0 trrandom(1 {period:.6e} 0 1)\nasign [coin] [samp_raw] sign\n")
        text = text.replace(".control\n", f".control\nset rndseed={coin_seed}\n")
    return text
