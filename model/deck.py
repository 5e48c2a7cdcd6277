import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build/model/beiquad_ring.osdi"
TRIM_OSDI = ROOT / "build/model/beiquad_trim.osdi"
COSIM = ROOT / "build/cosim/beiquad_cosim.so"
# Verilator's header of the built wrapper, which gives the vectors of the library actually built
COSIM_HEADER = ROOT / "build/cosim/beiquad_cosim_obj_dir/Vlng.h"

# parameters of the Verilog-A ring, in the order of model/beiquad_ring.va
RING_PARAMETERS = ([f"f0_b{band}" for band in range(16)]
                   + ["g1_low", "g1_mid", "g1_high", "g2_low", "g2_mid", "g2_high", "gain_slope",
                      "kt_low", "kt_mid", "kt_high", "tref", "lock", "lock_slope", "centre", "centre_slope",
                      "middle", "middle_slope", "crossing", "cross_index", "cross_sign", "phase_step", "cross_drift"])
INTEGER_PARAMETERS = ("cross_index", "cross_sign")

# trim path: degrees of output phase a 5-bit code, untrimmed edge errors and the detector's residual
TRIM_PARAMETERS = (["rise_step", "fall_step"] + [f"rise_error{phase}" for phase in range(4)]
                   + [f"fall_error{phase}" for phase in range(4)]
                   + [f"residual{selection}" for selection in range(8)] + ["comparator_offset", "filter_tau"])

BAND_BITS = [f"band{b}" for b in range(3, -1, -1)]
DAC_BITS = [f"dac{b}" for b in range(5, -1, -1)]
SELECT_BITS = ["det_sel2", "det_sel1", "det_sel0", "det_swap"]
PHASE_BITS = ["samp_quad1", "samp_quad0"] + [f"samp_code{b}" for b in range(4, -1, -1)]
TRIM_BITS = ([f"tu{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)]
             + [f"td{p}_{b}" for p in range(3, -1, -1) for b in range(4, -1, -1)])
STATUS = ["done", "lock", "ready", "cal_fail", "rail", "finish"]

# d_cosim cuts the analog step back when the logic answers later than its delay within a step, and drops the
# inputs still queued in that step, so a ck_ref8 edge just after a clk edge was lost and the count failed.
# With the step limited to the delay it never cuts back; the logic's outputs then come 5 ns after its clock.
COSIM_DELAY = 5e-9
MAX_STEP = COSIM_DELAY


class DeckError(RuntimeError):
    pass


def bits(value, width):
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def wrapper_widths(text):
    """Widths of the co-simulation wrapper's vectors, {name: width}, from Verilator's header."""
    found = {}
    for name, high, low in re.findall(r"\bVL_(?:IN|OUT)\w*\(&?(\w+),\s*(\d+),\s*(\d+)\)", text):
        found[name] = int(high) - int(low) + 1
    for name in ("analog_in", "port_out", "code_out", "tu_out", "td_out"):
        if name not in found:
            raise DeckError(f"the wrapper has no vector {name}")
    return found


def check_wrapper(text):
    """Checks that the built wrapper has the vectors this deck drives: the entry field in analog_in and inj_en
    in code_out."""
    widths = wrapper_widths(text)
    wanted = {"analog_in": 24, "port_out": 9, "code_out": 28, "tu_out": 20, "td_out": 20}
    if any(widths.get(name) != width for name, width in wanted.items()):
        raise DeckError(f"the built wrapper has vectors {widths}, not {wanted}")


def model_card(parameters, hold_phase=0.0):
    """The ring's model card; theta rests at hold_phase while injection is held."""
    missing = [name for name in RING_PARAMETERS if name not in parameters]
    if missing:
        raise DeckError(f"ring parameters missing: {missing}")
    words = []
    for name in RING_PARAMETERS:
        value = parameters[name]
        words.append(f"{name}={int(value)}" if name in INTEGER_PARAMETERS else f"{name}={value:.9g}")
    words.append(f"hold_phase={hold_phase:.9g}")
    lines, line = [], ".model ring beiquad_ring"
    for word in words:
        if len(line) + len(word) > 110:
            lines.append(line)
            line = "+"
        line += " " + word
    return "\n".join(lines + [line]) + "\n"


def pwl(name, node, points):
    """A pwl source from [(time s, value), ...]; times must rise."""
    if not points or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise DeckError(f"{name}: pwl times must rise")
    text = " ".join(f"{time:.9e} {value:.9g}" for time, value in points)
    return f"{name} {node} 0 pwl({text})\n"


def constant_bits(names, value, width):
    lines = []
    for name, level in zip(names, bits(value, width)):
        lines.append(f"a{name} {name} {'high' if level else 'low'}")
    return lines


def trim_card(trim):
    missing = [name for name in TRIM_PARAMETERS if name not in trim]
    if missing:
        raise DeckError(f"trim parameters missing: {missing}")
    words = " ".join(f"{name}={trim[name]:.6g}" for name in TRIM_PARAMETERS)
    return f".model trim beiquad_trim {words}\n"


def trim_sources(trim):
    """The detector's decision level for the selection and swap state that the logic drives (beiquad_trim)."""
    nodes = " ".join(f"a_{name}" for name in TRIM_BITS + SELECT_BITS)
    return f"ntrim {nodes} det_level trim\n" + trim_card(trim)


def deck(title, ring, trim, fin_points, temp_points, entry, preset=(8, 32, 0), stop=50e-6, max_step=None,
         vcd_nodes=None, saves=("v(theta)", "v(ratio)"), measures=(), raw="model.raw", start_phase=0.0):
    """The model deck: the Adler ring, the trim path, two controlled oscillators for clk and ck_ref8, and the
    co-simulated logic from the entry given (0 from reset, 1 acquisition, 2 phase search).

    fin_points and temp_points are pwl points of the forwarded clock in GHz and the die temperature in C. The ring
    starts at start_phase radians and stays there while injection is held, so that it stands there when the
    logic's first outputs raise inj_en.
    """
    if entry not in (0, 1, 2):
        raise DeckError(f"entry {entry} is not 0, 1 or 2")
    band, dac, phase_index = preset

    analog_in = ["d_clk", "d_ck_ref8", "d_samp_q", "d_det_q", "d_rst_n", "p_entry1", "p_entry0"]
    analog_in += [f"p_{name}" for name in BAND_BITS + DAC_BITS + PHASE_BITS]
    port_out = ["d_reg_ack"] + [f"d_reg_rdata{b}" for b in range(7, -1, -1)]
    code_out = STATUS + ["inj_en"] + BAND_BITS + DAC_BITS + SELECT_BITS + PHASE_BITS
    out = port_out + [f"d_{name}" if name in STATUS else name for name in code_out] + TRIM_BITS

    lines = [title,
             ".model high d_pullup(load=0)",
             ".model low d_pulldown(load=0)",
             f".model cosim d_cosim simulation=\"./beiquad_cosim.so\" delay={COSIM_DELAY:g}",
             ".model osc d_osc(cntl_array=[0 10] freq_array=[0 1.25e9] duty_cycle=0.5 init_phase=0 "
             "rise_delay=1p fall_delay=1p)",
             ".model level dac_bridge(out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=10p t_fall=10p)",
             ".model sign adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)",
             ".model invert d_inverter(rise_delay=1p fall_delay=1p)",
             ".model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)",
             "",
             "* forwarded clock in GHz and die temperature in C",
             pwl("vfin", "fin", fin_points).rstrip(),
             pwl("vtemp", "temp", temp_points).rstrip(),
             "",
             "* ring"]
    lines.append("binj inj 0 v=v(a_inj_en)")
    codes = " ".join(f"a_{name}" for name in BAND_BITS + DAC_BITS)
    index = " ".join(f"a_{name}" for name in PHASE_BITS)
    lines.append(f"nring fin {codes} temp inj {index} theta fring samp ratio ring")
    lines.append(model_card(ring, start_phase).rstrip())
    # with the codes at zero before the logic's first step the ring has no locked point, so the operating point
    # holds theta at its start
    lines.append(f".ic v(theta)={start_phase:.9g}")
    lines += ["", "* clk is f_ring/8 and ck_ref8 f_in/8",
              "aclk fring d_clk osc",
              "aref fin d_ck_ref8 osc",
              "aclkb d_clk d_clkb invert",
              "",
              "* sampler and detector decisions, kept once a logic clock",
              "* They change on the falling edge of clk, away from the logic's own edges.",
              "asign [samp] [samp_raw] sign",
              "asamp samp_raw d_clkb null null d_samp_q null flop"]
    if trim is None:
        # runs that do not look at the trim codes hold det_q low: the search still runs its course and ends at
        # the same time, and the bridges for the trim codes would cost two fifths of the run
        lines.append("adet d_det_q low")
    else:
        lines += [trim_sources(trim).rstrip(),
                  "adsign [det_level] [det_raw] sign",
                  "adet det_raw d_clkb null null d_det_q null flop"]
    lines += ["",
              "* logic from the entry given",
              "ad_rst_n d_rst_n high"]
    lines += constant_bits(["p_entry1", "p_entry0"], entry, 2)
    lines += constant_bits([f"p_{name}" for name in BAND_BITS], band, 4)
    lines += constant_bits([f"p_{name}" for name in DAC_BITS], dac, 6)
    lines += constant_bits([f"p_{name}" for name in PHASE_BITS], phase_index, 7)
    lines.append(f"acosim [{' '.join(analog_in)}] [{' '.join(out)}] cosim")
    bridged = ["inj_en"] + BAND_BITS + DAC_BITS + PHASE_BITS
    if trim is not None:
        bridged += SELECT_BITS + TRIM_BITS
    for name in bridged:
        lines.append(f"ab_{name} [{name}] [a_{name}] level")

    vcd_nodes = list(vcd_nodes or ["d_lock", "d_ready", "d_done", "d_cal_fail", "d_rail", "inj_en"] + BAND_BITS
                     + DAC_BITS)
    control = [".control", "set num_threads=1", "set filetype=binary", f"pre_osdi {OSDI}", f"pre_osdi {TRIM_OSDI}",
               "option method=trap"]
    control.append(f"save {' '.join(saves)}")
    step = max_step if max_step is not None else min(stop / 1000, MAX_STEP)
    control.append(f"tran {step:.6e} {stop:.6e} 0 {step:.6e}")
    control += list(measures)
    if raw:
        control.append(f"write {raw} {' '.join(saves)}")
    control.append(f"eprvcd {' '.join(vcd_nodes)} > events.vcd")
    control += [".endc", ".end", ""]
    return "\n".join(lines + [""] + control)
