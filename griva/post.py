"""Post script of the sign-off benches: python3 -m griva.post SUBCOMMAND [options]."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from griva.acquisition import BAND, held_samples, tracks
from griva.cosim import analyse
from griva.loop import gain_at, loop_figures
from griva.rawfile import read_raw
from griva.settling import STEP_TOLERANCE, distance_after, recovery_time, worse_edge
from griva.spectrum import distortion
from griva.startup import startup_time


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


def load(raw):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise Failure("SIGNOFF_DIR is not set")
    path = Path(folder) / raw
    if not path.is_file():
        raise Failure(f"no raw file {path}")
    return read_raw(path)


def real_vector(plot, name):
    values = plot[name]
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise Failure(f"vector {name!r} is complex")
        values = values.real
    return values


def numbers(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a list of numbers: {text!r}") from None


def thd(options):
    plot = load(options.raw)
    result = distortion(
        real_vector(plot, "time"), real_vector(plot, options.node),
        options.f0, options.cycles, options.harmonics,
    )
    return {
        "thd_dbc": result.thd_dbc,
        "sfdr_db": result.sfdr_db,
        "h2_dbc": result.harmonics_dbc[2],
        "h3_dbc": result.harmonics_dbc[3],
    }


def step(options):
    plot = load(options.raw)
    time = real_vector(plot, "time")
    output = real_vector(plot, options.node)
    worse, rise, fall = worse_edge(
        time, output, options.edges, options.step, options.stop, of_final=options.of_final
    )
    for edge in (rise, fall):
        if not edge.settled:
            print(f"step: the edge at {edge.edge:.4g} s never settled", file=sys.stderr)
    figures = {
        "settle_ns": worse.settle * 1e9,
        "settle_rise_ns": rise.settle * 1e9,
        "settle_fall_ns": fall.settle * 1e9,
    }
    for name, edge in (("rise", rise), ("fall", fall)):
        for delay in options.late:
            figures[f"late_{name}_{delay:.0f}ns_mv"] = distance_after(time, output, edge, delay * 1e-9) * 1e3
    return figures


def recovery(options, level_tolerance=STEP_TOLERANCE):
    plot = load(options.raw)
    time = real_vector(plot, "time")
    end = float(time[-1]) if options.stop is None else options.stop
    result = recovery_time(
        time, real_vector(plot, options.node), options.edge, end, options.target, level_tolerance=level_tolerance
    )
    if not result.settled:
        print(f"{options.command}: the output never settled after the edge at {options.edge:.4g} s", file=sys.stderr)
    return result


def overload(options):
    result = recovery(options)
    return {"recover_ns": result.settle * 1e9, "held_v": result.initial, "final_v": result.final}


def loop(options):
    plot = load(options.raw)
    frequency = real_vector(plot, "frequency")
    loop_gain = plot["tloop"]
    result = loop_figures(frequency, loop_gain, plot["beta"])
    return {
        "phase_margin_deg": result.phase_margin,
        "unity_gain_mhz": result.unity_gain * 1e-6,
        "open_loop_gain_db": result.open_loop_gain_db,
        "loop_gain_100k_db": gain_at(frequency, loop_gain, 1e5),
    }


def startup(options):
    plot = load(options.raw)
    result = startup_time(
        real_vector(plot, "time"), real_vector(plot, options.node), options.target, options.band
    )
    if not result.settled:
        print(
            f"startup: the output ends at {result.final:.4g} V, outside the band around {options.target:.4g} V",
            file=sys.stderr,
        )
    return {"settle_us": result.settle * 1e6}


def wake(options):
    """Settling into 0.1 % of the level that the driver settles to, which must lie within the
    start-up row's 1 % of the target: the static gain error belongs to the function row."""
    result = recovery(options, level_tolerance=options.level_band)
    return {"wake_us": result.settle * 1e6, "final_v": result.final}


def cosim(options):
    plot = load(options.raw)
    time = real_vector(plot, "time")
    result = analyse(
        time, real_vector(plot, "v(vout)"), real_vector(plot, "v(clk)"), real_vector(plot, "v(ready)"),
        [real_vector(plot, "v(pd)"), real_vector(plot, "v(g4)")], real_vector(plot, "v(vdd)"),
    )
    if len(result.stretches) != options.rises:
        raise Failure(f"ready rose {len(result.stretches)} times, the sequence expects {options.rises}")
    figures = {"ready_rises": len(result.stretches)}
    for index, stretch in enumerate(result.stretches, 1):
        figures[f"ready_margin_{index}_ns"] = stretch.margin * 1e9
    figures["ready_margin_ns"] = min(stretch.margin for stretch in result.stretches) * 1e9
    figures["ready_cycles"] = result.cycles
    figures["cycles_out_of_band"] = result.cycles_out_of_band
    return figures


def acquisition(options):
    plot = load(options.raw)
    found = tracks(
        real_vector(plot, "time"), real_vector(plot, "v(vout)"), real_vector(plot, "v(sample)"),
        real_vector(plot, "v(track)"),
    )
    if len(found) != len(options.labels):
        raise Failure(f"{len(found)} tracks, the bench has {len(options.labels)} ({','.join(options.labels)})")
    for label, track in zip(options.labels, found):
        if not track.settled:
            raise Failure(
                f"the track from {label} at {track.close:.4g} s is {track.error_at_open * 1e3:+.3f} mV "
                f"off the level when the switch opens"
            )
    figures = {"acquisition_ns": max(track.settle for track in found) * 1e9}
    for label, track in zip(options.labels, found):
        figures[f"acquisition_{label}_ns"] = track.settle * 1e9
    figures["level_v"] = found[0].level
    figures["peak_v"] = max(track.peak for track in found)
    figures["overshoot_mv"] = max(track.overshoot for track in found) * 1e3
    return figures


def cosim_sampled(options):
    plot = load(options.raw)
    found = held_samples(
        real_vector(plot, "time"), real_vector(plot, "v(vout)"), real_vector(plot, "v(sample)"),
        real_vector(plot, "v(track)"), real_vector(plot, "v(clk)"), real_vector(plot, "v(ready)"),
        [real_vector(plot, "v(pd)"), real_vector(plot, "v(g4)")], real_vector(plot, "v(g4)"),
    )
    at_fall = sum(sample.at_ready_fall for sample in found)
    if len(found) != options.tracks or at_fall != options.at_ready_fall:
        raise Failure(
            f"{len(found)} tracks, {at_fall} of them on an edge where ready fell; "
            f"the sequence expects {options.tracks} and {options.at_ready_fall}"
        )
    for sample in found:
        if not sample.track.settled:
            print(f"cosim_sampled: the track at {sample.edge:.4g} s never settled", file=sys.stderr)
    return {
        "samples": len(found),
        "samples_at_ready_fall": at_fall,
        "samples_in_error": sum(abs(sample.error) > BAND for sample in found),
        "worst_sample_error_mv": max(abs(sample.error) for sample in found) * 1e3,
    }


def parser():
    top = Parser(prog="python3 -m griva.post")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    command = commands.add_parser("thd")
    command.add_argument("--raw", default="thd.raw")
    command.add_argument("--node", default="v(vout)")
    command.add_argument("--f0", type=float, default=1e5)
    command.add_argument("--cycles", type=int, default=4)
    command.add_argument("--harmonics", type=int, default=9)
    command.set_defaults(measure=thd)

    command = commands.add_parser("step")
    command.add_argument("--raw", default="step.raw")
    command.add_argument("--node", default="v(vout)")
    command.add_argument("--edges", type=numbers, required=True)
    command.add_argument("--step", type=float, required=True)
    command.add_argument("--stop", type=float)
    command.add_argument("--of-final", action="store_true", help="band around each edge's final value")
    command.add_argument("--late", type=numbers, default=[], help="delays in ns at which to print each edge's distance from its final value")
    command.set_defaults(measure=step)

    command = commands.add_parser("recovery")
    command.add_argument("--raw", required=True)
    command.add_argument("--node", default="v(vout)")
    command.add_argument("--edge", type=float, required=True)
    command.add_argument("--target", type=float, required=True)
    command.add_argument("--stop", type=float)
    command.set_defaults(measure=overload)

    command = commands.add_parser("loop")
    command.add_argument("--raw", default="loop.raw")
    command.set_defaults(measure=loop)

    command = commands.add_parser("startup")
    command.add_argument("--raw", default="startup.raw")
    command.add_argument("--node", default="v(vout)")
    command.add_argument("--target", type=float, required=True)
    command.add_argument("--band", type=float, default=0.01)
    command.set_defaults(measure=startup)

    command = commands.add_parser("wake")
    command.add_argument("--raw", default="wake.raw")
    command.add_argument("--node", default="v(vout)")
    command.add_argument("--edge", type=float, required=True)
    command.add_argument("--target", type=float, required=True)
    command.add_argument("--stop", type=float)
    command.add_argument("--level-band", type=float, default=0.01)
    command.set_defaults(measure=wake)

    command = commands.add_parser("acquisition")
    command.add_argument("--raw", default="acquisition.raw")
    command.add_argument("--labels", type=lambda text: text.split(","), required=True,
                         help="the reset level of each track, in order")
    command.set_defaults(measure=acquisition)

    command = commands.add_parser("cosim_sampled")
    command.add_argument("--raw", default="cosim_sampled.raw")
    command.add_argument("--tracks", type=int, required=True)
    command.add_argument("--at-ready-fall", type=int, required=True,
                         help="tracks that the sequence starts on an edge at which ready falls")
    command.set_defaults(measure=cosim_sampled)

    command = commands.add_parser("cosim")
    command.add_argument("--raw", default="cosim.raw")
    command.add_argument("--rises", type=int, required=True)
    command.set_defaults(measure=cosim)
    return top


def main(arguments=None):
    try:
        options = parser().parse_args(arguments)
        figures = options.measure(options)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise Failure(f"{name} is not a finite number")
    except Exception as error:
        message = " ".join(str(error).split()) or type(error).__name__
        print(f"griva.post: {message}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
