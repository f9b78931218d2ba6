"""Error budget of the driver, printed as reStructuredText: python3 -m griva.budget RUNS."""

import re
import sys
from math import log, log10, pi, sqrt
from pathlib import Path

from griva.blocks import RunError, read_run

# Converter and loop
BITS = 10
FULL_SCALE = 1.0
LSB = FULL_SCALE / 2**BITS
BETA = 0.5
NOISE_GAIN = 1 / BETA
SUPPLY = 1.8

# Static gain
GAIN_ERROR = 0.002
LOOP_GAIN_DC = 1 / GAIN_ERROR
OPEN_LOOP_GAIN = LOOP_GAIN_DC / BETA
OPEN_LOOP_GAIN_DB = 20 * log10(OPEN_LOOP_GAIN)

# Settling
STEP = 0.5
SETTLE_ACCURACY = 0.001
SETTLE_ERROR = SETTLE_ACCURACY * STEP
SETTLE_LIMIT = 250e-9
SETTLE_DESIGN = 180e-9
TIME_CONSTANTS = log(1 / SETTLE_ACCURACY)
TAU = SETTLE_DESIGN / TIME_CONSTANTS
CROSSOVER_SETTLING = 1 / (2 * pi * TAU)
SLEW_RATE = 15e6

# Distortion
SIGNAL_FREQUENCY = 100e3
THD_LIMIT = -66
THD_DESIGN = -72
LOOP_GAIN_SIGNAL_DB = 38
CROSSOVER_DISTORTION = SIGNAL_FREQUENCY * 10 ** (LOOP_GAIN_SIGNAL_DB / 20)
CROSSOVER = 8e6

# Noise
SIGNAL_RMS = FULL_SCALE / 2 / sqrt(2)
DYNAMIC_RANGE_DB = 66
NOISE_LIMIT = SIGNAL_RMS / 10 ** (DYNAMIC_RANGE_DB / 20)
NOISE_DESIGN = 125e-6
NOISE_BANDWIDTH = 10e6
INPUT_NOISE_BOUND = NOISE_DESIGN / (NOISE_GAIN * sqrt(NOISE_BANDWIDTH))
INPUT_NOISE_DESIGN = 18e-9

# Offset
OFFSET_LIMIT = 15e-3
OFFSET_DESIGN = 8e-3

# Power
POWER_LIMIT = 1.5e-3
CURRENTS = {
    "Bias": 40e-6,
    "Stage 1 tail": 120e-6,
    "Stage 2": 250e-6,
    "Feedback divider": 40e-6,
}
CURRENT = sum(CURRENTS.values())
POWER_DESIGN = SUPPLY * CURRENT

# Op-amp
GBW_WORST = CROSSOVER / BETA
GBW_TYPICAL = 21e6
PHASE_MARGIN_LIMIT = 55
PHASE_MARGIN_DESIGN = (65, 70)

# Stage partition
STAGE_GAINS_DB = {"Stage 1": 40, "Stage 2": 30}
TOTAL_GAIN_DB = sum(STAGE_GAINS_DB.values())
DOMINANT_POLE = GBW_WORST / 10 ** (TOTAL_GAIN_DB / 20)
LOOP_GAIN_SIGNAL = BETA * GBW_WORST / SIGNAL_FREQUENCY

# Gain 4
# The op-amp is the same, so each figure is gain 2's translated to beta = 1/4. The flicker part of
# the output noise lies below the loop bandwidth and grows with the noise gain squared, while the
# white part also loses bandwidth, a factor of 0.67 rather than 0.5 because the 10 MHz band edge
# cuts gain 2's noise bandwidth short.
BETA_G4 = 0.25
NOISE_GAIN_G4 = 1 / BETA_G4
CROSSOVER_G4 = BETA_G4 * GBW_TYPICAL
LOOP_GAIN_SIGNAL_G4 = BETA_G4 * GBW_TYPICAL / SIGNAL_FREQUENCY
WHITE_BANDWIDTH_G4 = 0.67
FLICKER_SCALE_G4 = (NOISE_GAIN_G4 / NOISE_GAIN) ** 2
WHITE_SCALE_G4 = FLICKER_SCALE_G4 * WHITE_BANDWIDTH_G4
GAIN_4_SETTING = "tt_g4_1"

# Simulated figures
# make budget runs each bench once at this corner, signoff sim CONFIG BENCH --corner tt --out RUNS/BENCH
SIMULATION_CORNER = "tt"
SIMULATION_BENCHES = ("stage_gain", "slew", "loop", "step", "thd", "noise", "offset", "transfer")
RECORD = re.compile(r"^\.\. simulated (\w+) = (\S+) from (.+)$")


def table(header, rows):
    columns = list(zip(header, *rows))
    widths = [max(len(cell) for cell in column) for column in columns]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(header), rule, *(line(row) for row in rows), rule])


# Simulated figures from the runs of make budget

def simulated(folder):
    """{key: (value, run)} from the signoff sim out folders RUNS/BENCH."""
    runs = {bench: read_run(Path(folder) / bench, bench, SIMULATION_CORNER) for bench in SIMULATION_BENCHES}
    dividers = {run.netlists.get("griva_feedback") for run in runs.values()}
    if len(dividers) != 1 or None in dividers:
        raise RunError("the budget's runs do not all simulate one netlist of the divider")

    def figure(bench, name):
        if name not in runs[bench].figures:
            raise RunError(f"{bench} printed no {name} in {Path(folder) / bench}")
        return runs[bench].figures[name]

    # six digits, as the record in budget.rst keeps them
    def entry(bench, value, note=""):
        label = runs[bench].label() + (f", {note}" if note else "")
        return float(f"{value:.6g}"), label

    rise, fall = figure("slew", "slew_rise_v_per_us"), figure("slew", "slew_fall_v_per_us")
    offset = runs["offset"].rows.get("offset")
    if not offset:
        raise RunError(f"offset has no row offset at {SIMULATION_CORNER} in {Path(folder) / 'offset'}")
    def gain_4(bench, name):
        run = read_run(Path(folder) / bench, bench, GAIN_4_SETTING)
        if name not in run.figures:
            raise RunError(f"{bench} printed no {name} at gain 4 in {Path(folder) / bench}")
        views = run.label().split(", ")[2:]
        return float(f"{run.figures[name]:.6g}"), ", ".join([bench, SIMULATION_CORNER, "gain 4", *views])

    return {
        "gain_error_pct": entry("transfer", abs(figure("transfer", "gain") / 2 - 1) * 100),
        "open_loop_gain_db": entry("stage_gain", figure("stage_gain", "opamp_gain_db")),
        "settle_ns": entry("step", figure("step", "settle_ns"), "worse edge"),
        "slew_v_per_us": entry("slew", min(rise, fall), f"{'rising' if rise <= fall else 'falling'} edge of 1 V"),
        "thd_dbc": entry("thd", figure("thd", "thd_dbc")),
        "loop_gain_100k_db": entry("loop", figure("loop", "loop_gain_100k_db")),
        "crossover_mhz": entry("loop", figure("loop", "unity_gain_mhz")),
        "output_noise_uv": entry("noise", figure("noise", "output_noise_uv")),
        "offset_mv": entry("offset", max(abs(value) for value in offset)),
        "current_ua": entry("transfer", -figure("transfer", "isupply") * 1e6),
        "power_mw": entry("transfer", figure("transfer", "power_mw")),
        "gbw_mhz": entry("stage_gain", figure("stage_gain", "unity_gain_mhz")),
        "phase_margin_deg": entry("loop", figure("loop", "phase_margin_deg")),
        "stage1_gain_db": entry("stage_gain", figure("stage_gain", "stage1_gain_db")),
        "stage2_gain_db": entry("stage_gain", figure("stage_gain", "stage2_gain_db")),
        "dominant_pole_khz": entry("stage_gain", figure("stage_gain", "dominant_pole_khz")),
        "flicker_uv2": entry("noise", figure("noise", "flicker_uv2")),
        "white_uv2": entry("noise", figure("noise", "white_uv2")),
        "g4_gain": gain_4("transfer", "gain"),
        "g4_crossover_mhz": gain_4("loop", "unity_gain_mhz"),
        "g4_loop_gain_100k_db": gain_4("loop", "loop_gain_100k_db"),
        "g4_phase_margin_deg": gain_4("loop", "phase_margin_deg"),
        "g4_settle_ns": gain_4("step", "settle_ns"),
        "g4_thd_dbc": gain_4("thd", "thd_dbc"),
        "g4_flicker_uv2": gain_4("noise", "flicker_uv2"),
        "g4_white_uv2": gain_4("noise", "white_uv2"),
        "g4_output_noise_uv": gain_4("noise", "output_noise_uv"),
    }


def record_lines(values):
    return [f".. simulated {key} = {value:.6g} from {run}" for key, (value, run) in values.items()]


def recorded(text):
    """The simulated figures that a generated budget.rst records, for checking that it is current."""
    values = {}
    for line in text.splitlines():
        if line.startswith(".. simulated "):
            match = RECORD.match(line)
            if not match:
                raise RunError(f"garbled record line {line!r}")
            key, value, run = match.groups()
            try:
                values[key] = (float(value), run)
            except ValueError:
                raise RunError(f"garbled value in {line!r}") from None
    if not values:
        raise RunError("no simulated figures are recorded")
    return values


def cell(values, key, text):
    value, run = values[key]
    return [text.format(value), run]


def compared(value, reference, unit):
    side = "above" if value >= reference else "below"
    return f"{abs(value - reference):.1f} {unit} {side}"


def figures(values):
    empty = ["", ""]
    return [
        ["LSB", f"{LSB * 1e3:.2f} mV", "", *empty, f"{FULL_SCALE:g} V / 2^{BITS}"],
        ["Static gain error", f"{GAIN_ERROR * 100:.1f} %", "", *cell(values, "gain_error_pct", "{:.2f} %"),
         "worst corner"],
        ["Loop gain at DC", f">= {LOOP_GAIN_DC:.0f}", "", *empty, f"beta A0 >= 1 / {GAIN_ERROR}"],
        ["Open-loop gain A0", f">= {OPEN_LOOP_GAIN_DB:.0f} dB", f"{TOTAL_GAIN_DB} dB",
         *cell(values, "open_loop_gain_db", "{:.1f} dB"), f"A0 >= {LOOP_GAIN_DC:.0f} / beta, beta = {BETA}"],
        ["Settling of 0.5 V step", f"{SETTLE_LIMIT * 1e9:.0f} ns", f"{SETTLE_DESIGN * 1e9:.0f} ns",
         *cell(values, "settle_ns", "{:.0f} ns"), f"to {SETTLE_ERROR * 1e3:.1f} mV, {SETTLE_ACCURACY * 100:.1f} % of the step"],
        ["Loop time constant", "", f"<= {TAU * 1e9:.0f} ns", *empty,
         f"tau = {SETTLE_DESIGN * 1e9:.0f} ns / ln(1000), ln(1000) = {TIME_CONSTANTS:.1f}"],
        ["Crossover for settling", "", f">= {CROSSOVER_SETTLING * 1e-6:.1f} MHz", *empty, "fc = 1 / (2 pi tau)"],
        ["Slew rate", f">= {SLEW_RATE * 1e-6:.0f} V/us", "", *cell(values, "slew_v_per_us", "{:.1f} V/us"),
         ""],
        ["THD at 100 kHz", f"{THD_LIMIT} dBc", f"{THD_DESIGN} dBc", *cell(values, "thd_dbc", "{:.1f} dBc"),
         "1.0 Vpp output"],
        ["Loop gain at 100 kHz", "", f">= {LOOP_GAIN_SIGNAL_DB} dB", *cell(values, "loop_gain_100k_db", "{:.1f} dB"),
         f"for {THD_DESIGN} dBc"],
        ["Crossover for distortion", "", f">= {CROSSOVER_DISTORTION * 1e-6:.1f} MHz", *empty,
         f"fc = 100 kHz x 10^({LOOP_GAIN_SIGNAL_DB}/20)"],
        ["Loop crossover fc", "", f"{CROSSOVER * 1e-6:.0f} MHz", *cell(values, "crossover_mhz", "{:.1f} MHz"),
         "larger of the two above"],
        ["Output noise, 1 kHz to 10 MHz", f"{NOISE_LIMIT * 1e6:.0f} uVrms", f"{NOISE_DESIGN * 1e6:.0f} uVrms",
         *cell(values, "output_noise_uv", "{:.0f} uVrms"), f"{SIGNAL_RMS:.3f} Vrms / 10^({DYNAMIC_RANGE_DB}/20)"],
        ["White input noise", f"<= {INPUT_NOISE_BOUND * 1e9:.1f} nV/rtHz", f"{INPUT_NOISE_DESIGN * 1e9:.0f} nV/rtHz",
         *empty, f"{NOISE_DESIGN * 1e6:.0f} uVrms / ({NOISE_GAIN:g} x sqrt(10 MHz))"],
        ["Offset, mean + 3 sigma", f"{OFFSET_LIMIT * 1e3:.0f} mV", f"{OFFSET_DESIGN * 1e3:.0f} mV",
         *cell(values, "offset_mv", "{:.1f} mV"), "untrimmed"],
        ["Power at typical", f"{POWER_LIMIT * 1e3:.1f} mW", f"{POWER_DESIGN * 1e3:.2f} mW",
         *cell(values, "power_mw", "{:.2f} mW"), f"{SUPPLY} V x {CURRENT * 1e6:.0f} uA"],
        ["Op-amp GBW", f">= {GBW_WORST * 1e-6:.0f} MHz", f"{GBW_TYPICAL * 1e-6:.0f} MHz typical",
         *cell(values, "gbw_mhz", "{:.1f} MHz"), "GBW = fc / beta"],
        ["Phase margin", f">= {PHASE_MARGIN_LIMIT} deg",
         f"{PHASE_MARGIN_DESIGN[0]} to {PHASE_MARGIN_DESIGN[1]} deg", *cell(values, "phase_margin_deg", "{:.1f} deg"),
         ""],
    ]


def gain_4_figures(values):
    """Gain 2's simulated figures translated to gain 4, beside gain 4's own."""
    flicker, white = values["flicker_uv2"][0], values["white_uv2"][0]
    flicker_g4, white_g4 = FLICKER_SCALE_G4 * flicker, WHITE_SCALE_G4 * white
    noise_g4 = sqrt(flicker_g4 + white_g4)
    settle = values["settle_ns"][0]
    thd = values["thd_dbc"][0]
    empty = ["", ""]
    return [
        ["Feedback factor", "", f"{BETA_G4}", *empty, "Rf = 3 Rg at the rgm tap"],
        ["End-point gain", "3.98 to 4.02 V/V", "", *cell(values, "g4_gain", "{:.4f} V/V"), "1 / beta"],
        ["Loop crossover fc", "", f"{CROSSOVER_G4 * 1e-6:.2f} MHz", *cell(values, "g4_crossover_mhz", "{:.2f} MHz"),
         f"beta x {GBW_TYPICAL * 1e-6:.0f} MHz typical GBW"],
        ["Phase margin", f">= {PHASE_MARGIN_LIMIT} deg", "above gain 2's", *cell(values, "g4_phase_margin_deg", "{:.1f} deg"),
         "p2 and the feedback pole further out"],
        ["Settling of 0.5 V step", f"{SETTLE_LIMIT * 1e9:.0f} ns", f"{2 * settle:.0f} ns",
         *cell(values, "g4_settle_ns", "{:.0f} ns"), "gain 2's simulated settling, twice"],
        ["Loop gain at 100 kHz", "", f"{20 * log10(LOOP_GAIN_SIGNAL_G4):.1f} dB",
         *cell(values, "g4_loop_gain_100k_db", "{:.1f} dB"), "beta GBW / f"],
        ["THD at 100 kHz", f"{THD_LIMIT} dBc", f"{thd + 20 * log10(BETA / BETA_G4):.1f} dBc",
         *cell(values, "g4_thd_dbc", "{:.1f} dBc"), "gain 2's simulated THD, less the loop gain lost"],
        ["Flicker noise power", "", f"{flicker_g4:.0f} uV2", *cell(values, "g4_flicker_uv2", "{:.0f} uV2"),
         f"gain 2's {flicker:.0f} uV2 x {FLICKER_SCALE_G4:.0f}"],
        ["White noise power", "", f"{white_g4:.0f} uV2", *cell(values, "g4_white_uv2", "{:.0f} uV2"),
         f"gain 2's {white:.0f} uV2 x {FLICKER_SCALE_G4:.0f} x {WHITE_BANDWIDTH_G4}"],
        ["Output noise, 1 kHz to 10 MHz", f"{NOISE_LIMIT * 1e6:.0f} uVrms", f"{noise_g4:.0f} uVrms",
         *cell(values, "g4_output_noise_uv", "{:.0f} uVrms"), "both parts"],
    ]


def document(values):
    currents = [[name, f"{value * 1e6:.0f} uA", "", ""] for name, value in CURRENTS.items()]
    currents.append(["Total", f"{CURRENT * 1e6:.0f} uA", *cell(values, "current_ua", "{:.0f} uA")])
    stage1, stage2 = values["stage1_gain_db"][0], values["stage2_gain_db"][0]
    open_loop, stage_run = values["open_loop_gain_db"]
    stages = [
        ["Stage 1", f"{STAGE_GAINS_DB['Stage 1']} dB", *cell(values, "stage1_gain_db", "{:.1f} dB"), "long channels, gain"],
        ["Stage 2", f"{STAGE_GAINS_DB['Stage 2']} dB", *cell(values, "stage2_gain_db", "{:.1f} dB"), "short channels, speed"],
        ["Total", f"{TOTAL_GAIN_DB} dB", *cell(values, "open_loop_gain_db", "{:.1f} dB"),
         f"{TOTAL_GAIN_DB - OPEN_LOOP_GAIN_DB:.0f} dB above the static need"],
    ]
    pole, pole_run = values["dominant_pole_khz"]
    power, power_run = values["power_mw"]
    parts = [
        ".. Generated by griva/budget.py from the signoff sim runs of make budget; run make budget after a change.",
        *record_lines(values),
        "",
        "Error budget",
        "============",
        "",
        f"The driver feeds a {BITS}-bit converter with a {FULL_SCALE:g} V full scale, so one LSB is "
        f"{LSB * 1e3:.2f} mV. We give the driver a share of that error and turn each share into an "
        f"op-amp figure. The feedback factor is beta = {BETA} for the gain of 2.",
        "",
        "The Simulated column comes from make budget, which runs each bench named in the Run column once "
        f"through signoff sim at the {SIMULATION_CORNER} corner. The run names the op-amp's netlist, extracted "
        "from the drawn layout or the schematic, and the divider's, which is the same in every run.",
        "",
        table(("Figure", "Required", "Designed", "Simulated", "Run", "From"), figures(values)),
        "",
        f"The loop crossover comes out at about {CROSSOVER_SETTLING * 1e-6:.0f} MHz from settling and "
        f"{CROSSOVER_DISTORTION * 1e-6:.0f} MHz from distortion, so we design for {CROSSOVER * 1e-6:.0f} MHz at the worst corner. The op-amp then needs "
        f"{GBW_WORST * 1e-6:.0f} MHz of GBW there and about {GBW_TYPICAL * 1e-6:.0f} MHz at typical.",
        "",
        "Supply current",
        "--------------",
        "",
        table(("Branch", "Designed", "Simulated", "Run"), currents),
        "",
        f"At {SUPPLY} V the designed total draws {POWER_DESIGN * 1e3:.2f} mW and the simulated one "
        f"{power:.2f} mW ({power_run}), against the {POWER_LIMIT * 1e3:.1f} mW limit.",
        "",
        "Stage partition",
        "---------------",
        "",
        table(("Stage", "Designed", "Simulated", "Run", "Channels and role"), stages),
        "",
        f"The 100 kHz signal sits above the dominant pole near {DOMINANT_POLE * 1e-3:.0f} kHz, so the loop "
        f"gain there is beta GBW / f = {LOOP_GAIN_SIGNAL:.0f} ({20 * log10(LOOP_GAIN_SIGNAL):.0f} dB) "
        "whatever A0 is. More DC gain buys no distortion, so the first stage takes the gain on long "
        "channels and the second stays short and fast.",
        "",
        f"In simulation ({stage_run}) stage 1 gives {stage1:.1f} dB and stage 2 {stage2:.1f} dB, so A0 is "
        f"{open_loop:.1f} dB, {compared(open_loop, TOTAL_GAIN_DB, 'dB')} the designed {TOTAL_GAIN_DB} dB and "
        f"{compared(open_loop, OPEN_LOOP_GAIN_DB, 'dB')} the static need. The dominant pole sits at "
        f"{pole:.1f} kHz ({pole_run}).",
        "",
        "Gain 4",
        "------",
        "",
        f"At gain 4 the rgm tap closes the loop, so beta is {BETA_G4} and the op-amp is unchanged. Every figure "
        "that the loop sets is gain 2's translated: the crossover and the loop gain at 100 kHz halve, "
        "the step takes about twice as long, and THD rises by the 6 dB of loop gain lost. The Designed "
        "column takes gain 2's simulated figures from the table above where it can. The noise is split "
        "into a flicker part, the excess over the 100 kHz density below 100 kHz, and a white part, the "
        f"rest of the band. The flicker part grows by the noise gain squared ({FLICKER_SCALE_G4:.0f}), and the "
        f"white part by {FLICKER_SCALE_G4:.0f} x {WHITE_BANDWIDTH_G4}, because the halved bandwidth only "
        "partly counts inside the 10 MHz band.",
        "",
        table(("Figure", "Required", "Designed", "Simulated", "Run", "From"), gain_4_figures(values)),
        "",
        "The gain-4 rows are the project's own and are judged at every corner by signoff run; this table "
        "is the typical corner only.",
        "",
    ]
    return "\n".join(parts)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python3 -m griva.budget RUNS", file=sys.stderr)
        return 2
    try:
        values = simulated(arguments[0])
    except RunError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 1
    print(document(values), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
