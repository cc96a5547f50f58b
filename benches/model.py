#!/usr/bin/env python3
"""Model bench: a drive sweep of the whole chain, the envelope model taken from every other level, its P1dB and IM3."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from padriver import envelope, post
from padriver.sweep import single_levels, verify_lead_in
from padriver.waveforms import MeasurementError, read_wrdata

FREQUENCY = 850e6
TOP = Path("circuits/pa_driver.sp")
DECK = Path("benches/model.sp")
NGSPICE_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                           r"no such command|Unable to open|^Undefined parameter|Too (few|many) parameters", re.M)


def environment(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasurementError(f"${name} does not name a file; run this bench through signoff")
    return Path(value).resolve()


def top_level(netlist):
    """pa_driver's wiring without its includes of the leaf cells, which the netlist brings."""
    defined = {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist.read_text())}
    kept = []
    for line in TOP.read_text().splitlines():
        included = re.match(r"(?i)^\s*\.include\s+\"?([^\s\"]+)", line)
        if included:
            cell = Path(included[1]).stem.lower()
            if cell not in defined:
                raise MeasurementError(f"{TOP} includes {included[1]}, which is no cell of $SIGNOFF_NETLIST")
            continue
        kept.append(line)
    return "\n".join(kept)


def simulate(folder):
    """Write the deck into the run folder and run ngspice there; a failed run raises."""
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    title, *body = DECK.read_text().splitlines()
    deck = "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', top_level(netlist), *body]) + "\n"
    (folder / "model.sp").write_text(deck)
    log = folder / "ngspice.log"
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = NGSPICE_ERROR.search(text)
    if done.returncode != 0 or failed:
        reason = failed[0].strip() if failed else f"exit code {done.returncode}"
        raise MeasurementError(f"ngspice failed ({reason}); see {log}")
    return read_wrdata(folder / "model.txt")


def measure():
    folder = post.run_folder()
    waves = simulate(folder)
    sweep = single_levels(waves, FREQUENCY)
    verify_lead_in(waves, sweep)

    pin = np.array([level.pin_dbm for level in sweep])
    pout = np.array([level.pout_dbm for level in sweep])
    phase = np.array([level.phase_deg for level in sweep])
    envelope.write_table(folder / "sweep.csv", pin, pout, phase,
                         f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}, CG biases split")
    _, p1db_sweep = envelope.sweep_p1db(pin, pout)

    # the model takes every other level and is judged on all of them
    model = envelope.model_of_record(pin, pout, phase)
    _, p1db_model = model.p1db()
    gain = model.gain(envelope.dbm_to_envelope(pin))
    measured = envelope.measured_gain(pin, pout, phase)
    held = np.arange(pin.size) % 2 == 1
    gain_error = 20 * np.log10(np.abs(gain[held] / measured[held]))
    phase_error = np.degrees(np.angle(gain[held] / measured[held]))

    tone = envelope.two_tone_drive(model, p1db_sweep - 10)
    tones, products = envelope.two_tone(model, tone)

    post.emit("p1db_sweep_dbm", p1db_sweep)
    post.emit("p1db_model_dbm", p1db_model)
    post.emit("p1db_error_db", abs(p1db_model - p1db_sweep))
    post.emit("im3_dbc", products.max() - tones.min())
    post.emit("im3_tone_out_dbm", tones.min())
    post.emit("im3_tone_in_dbm", envelope.envelope_to_dbm(tone))
    post.emit("gain_db", pout[0] - pin[0])
    post.emit("model_gain_error_db", np.max(np.abs(gain_error)))
    post.emit("model_phase_error_deg", np.max(np.abs(phase_error)))


if __name__ == "__main__":
    post.main(measure)
