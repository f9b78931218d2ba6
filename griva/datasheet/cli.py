"""Command line of the datasheet generator: python3 -m griva.datasheet corners|write."""

import argparse
import sys
from pathlib import Path

from griva.datasheet.curves import (
    acquisition_curve, curves_text, loop_curve, noise_curve, offset_curve, simulations, spectrum_curve, step_curve,
    supply_curve,
)
from griva.datasheet.run import MODEL_BENCH, DatasheetError, load_config, load_pending, load_run
from griva.datasheet.tables import area_text, control_text, model_text, open_text, table_lines, tables_text


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DatasheetError(message)


def parser():
    top = Parser(prog="python3 -m griva.datasheet")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    for name in ("corners", "write"):
        command = commands.add_parser(name)
        command.add_argument("--run", required=True, help="folder of a signoff run, holding report.json and spec/")
        command.add_argument("--config", default="signoff/griva.toml")
        command.add_argument("--step-bench", choices=(MODEL_BENCH, "step"), default=MODEL_BENCH)
    command.add_argument("--pending", default="signoff/pending")
    command.add_argument("--rtl", default="rtl/griva_ctrl.sv", help="griva_ctrl's source, for its counts")
    command.add_argument("--sims", required=True, help="folder of the datasheet's own signoff sim runs")
    command.add_argument("--doc", required=True, help="folder for the tables and curves")
    command.add_argument("--no-curves", action="store_true")
    return top


def main(arguments=None):
    try:
        options = parser().parse_args(arguments)
        config = load_config(options.config)
        run = load_run(options.run)
        if options.command == "corners":
            for bench, corner, samples, settings in simulations(config, run, options.step_bench):
                print(f"{bench} --corner {corner}" + f" --samples {samples}" * bool(samples)
                      + "".join(f" --at {item}" for item in settings))
            return 0

        pending = load_pending(options.pending)
        lines = table_lines(config, run, [key for key, _ in pending])
        files = {
            "datasheet_tables.rst": tables_text(run, config, lines).encode(),
            "datasheet_area.rst": area_text(run, config, lines).encode(),
            "datasheet_control.rst": control_text(run, config, options.rtl).encode(),
            "datasheet_model.rst": model_text(run, config).encode(),
            "datasheet_open.rst": open_text(run, config, options.pending, pending, lines).encode(),
        }
        if not options.no_curves:
            curves = [
                step_curve(config, run, options.sims, options.step_bench),
                spectrum_curve(config, run, options.sims),
                loop_curve(config, run, options.sims),
                noise_curve(config, run, options.sims),
                offset_curve(config, run, options.sims),
                acquisition_curve(config, run, options.sims),
                supply_curve(config, run, options.sims),
            ]
            benches = [bench for bench, _, _, _ in simulations(config, run, options.step_bench)]
            files["datasheet_curves.rst"] = curves_text(run, config, options.sims, benches, curves).encode()
            files.update({f"datasheet_{curve.name}.png": curve.png for curve in curves})
    except (DatasheetError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"griva.datasheet: {message}", file=sys.stderr)
        return 1

    # Files are written only once everything has been read and drawn, so a failure leaves the old ones.
    doc = Path(options.doc)
    doc.mkdir(parents=True, exist_ok=True)
    for name, data in files.items():
        (doc / name).write_bytes(data)
        print(f"griva.datasheet: wrote {doc / name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
