"""Trip model block runs on stand-ins"""

import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("tests") / "cases" / "model_bench" / "blocks.toml"

# Stand-in cells
READ_V = 0.2
OTA_GAIN = 100
THRESHOLD_V = 0.5
CLAMP_OFFSET_V = 1.5e-3
CLAMP_OHM = 100
FUSE_BLEED = 10e-6
REFERENCE_BLEED = 12e-6
SWITCH_OHM = 100
REPLICA_OHM = 130
REFERENCE_OHM = 2400
GROUP_SWITCH_OHM = 110
GROUP_REPLICA_OHM = 140
FUSE_RATIO = 0.25
FUSE_KEEPALIVE = 3e-6
REFERENCE_RATIO = 0.26
REFERENCE_KEEPALIVE = 2e-6

# The reference input exceeds the fuse input by this much at the decision.
LATCH_OFFSET = 0.5e-6

# Noise band and temperature of the noise run, the band five decades below 250 MHz
NOISE_START_HZ = 2.5e3
NOISE_STOP_HZ = 250e6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15 + 27


@functools.lru_cache(maxsize=None)
def simulate(bench, corner):
    """Run one block bench on the stand-ins, and return signoff's exit status and output and the bench's log."""
    out = Path("build") / f"mb_{bench}_{corner}"
    shutil.rmtree(ROOT / out, ignore_errors=True)
    command = ["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--samples", "0", "-j", "1",
               "--out", str(out)]
    print(f"simulating {bench} on the stand-ins at {corner}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    print(output, flush=True)

    log = ROOT / out / "spec" / bench / corner / "command.log"
    assert log.is_file(), f"{bench} left no command log at {corner}"
    return done.returncode, output, log.read_text()



def figure(bench, name, corner="tt_27C_1v80"):
    """The one value of name from a clean run."""
    returncode, _, log = simulate(bench, corner)
    assert returncode == 0, f"signoff sim of {bench} failed:\n{log}"
    values = figures(log).get(name, [])
    assert len(values) == 1, f"{bench} printed {name} {len(values)} times at {corner}"
    print(f"{bench} {corner}: {name} = {values[0]}", flush=True)
    return values[0]


# Read path of the stand-ins
def clamp_sources(fuse_clamp, replica_clamp):
    """bl and sref with the OTA closing the loop on bl and both clamps carrying the given currents."""
    bitline = (OTA_GAIN * READ_V - THRESHOLD_V + CLAMP_OFFSET_V - CLAMP_OHM * fuse_clamp) / (OTA_GAIN + 1)
    gate = OTA_GAIN * (READ_V - bitline)
    return bitline, gate - THRESHOLD_V - CLAMP_OHM * replica_clamp


def latch_margin(rfuse, switch_ohm=SWITCH_OHM, replica_ohm=REPLICA_OHM):
    """Reference less fuse latch input, less the latch offset, with the fuse on the bit line.

    switch_ohm and replica_ohm are the switch resistances in series with the fuse and with
    the reference resistor.
    """
    # Solve bl with the fuse leg on it, then sref with the reference leg on it
    bitline = (OTA_GAIN * READ_V - THRESHOLD_V + CLAMP_OFFSET_V - CLAMP_OHM * FUSE_BLEED) / (
        OTA_GAIN + 1 + CLAMP_OHM / (switch_ohm + rfuse))
    gate = OTA_GAIN * (READ_V - bitline)
    replica = (gate - THRESHOLD_V - CLAMP_OHM * REFERENCE_BLEED) / (
        1 + CLAMP_OHM / (replica_ohm + REFERENCE_OHM))

    # Mirror both clamp currents into the latch
    fuse_input = FUSE_RATIO * (bitline / (switch_ohm + rfuse) + FUSE_BLEED + FUSE_KEEPALIVE)
    reference_input = REFERENCE_RATIO * (replica / (replica_ohm + REFERENCE_OHM) + REFERENCE_BLEED
                                         + REFERENCE_KEEPALIVE)
    return reference_input - fuse_input - LATCH_OFFSET


def read_noise(rfuse, switch_ohm, replica_ohm, path_switch_ohm=SWITCH_OHM):
    """Fuse leg noise in uA and the reference resistor's share in percent.

    Only the fuse and the reference resistor make noise. A current at the fuse node moves bl
    and, through vg, the replica leg, so the reference side takes part in the fuse's gain.
    switch_ohm is the bench's scaling to the fuse leg and path_switch_ohm the stand-in's own.
    """
    thermal = 4 * BOLTZMANN * KELVIN
    replica_leg = CLAMP_OHM + replica_ohm + REFERENCE_OHM
    crosstalk = OTA_GAIN * CLAMP_OHM / ((OTA_GAIN + 1) * replica_leg)
    fuse_gain = rfuse / (rfuse + path_switch_ohm + CLAMP_OHM / (OTA_GAIN + 1)) * (
        FUSE_RATIO - REFERENCE_RATIO * crosstalk)

    # Refer both sources to the fuse node
    fuse = thermal / rfuse
    reference = thermal * REFERENCE_OHM / replica_leg ** 2 * (REFERENCE_RATIO / fuse_gain) ** 2
    total = math.sqrt((fuse + reference) * (NOISE_STOP_HZ - NOISE_START_HZ))
    return 1e6 * total * rfuse / (rfuse + switch_ohm), 100 * reference / (fuse + reference)


# Switches
@pytest.mark.parametrize("name, expected", [("switch_ohm", SWITCH_OHM), ("replica_switch_ohm", REPLICA_OHM),
                                            ("reference_ohm", REFERENCE_OHM)])
def test_switches_give_the_stand_in_resistances(name, expected):
    assert figure("switches", name) == pytest.approx(expected, rel=1e-6)


def test_lone_reference_resistor_gives_the_stand_in_resistance():
    assert figure("switches", "lone_reference_ohm") == pytest.approx(REFERENCE_OHM, rel=1e-6)


# Front end at 60 uA a leg
# bl is vg - 0.5 V + 1.5 mV less 100 Ohm times its clamp current, and vg is 100 (0.2 V - bl).
def test_frontend_bitline_v():
    bitline, _ = clamp_sources(60e-6 + FUSE_BLEED, 60e-6 + REFERENCE_BLEED)
    assert figure("frontend", "bitline_v") == pytest.approx(bitline, abs=1e-7)


def test_frontend_replica_v():
    _, replica = clamp_sources(60e-6 + FUSE_BLEED, 60e-6 + REFERENCE_BLEED)
    assert figure("frontend", "replica_v") == pytest.approx(replica, abs=1e-7)


# Clamp pair
def test_clamp_offset_mv_is_bl_above_sref():
    # sref carries 2 uA more bleed through its 100 Ohm, so it sits 0.2 mV lower still.
    expected = 1e3 * (CLAMP_OFFSET_V + CLAMP_OHM * (REFERENCE_BLEED - FUSE_BLEED))
    assert figure("clamp", "clamp_offset_mv") == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name, expected", [("fuse_bleed_ua", 1e6 * FUSE_BLEED),
                                            ("reference_bleed_ua", 1e6 * REFERENCE_BLEED)])
def test_clamp_bleeds(name, expected):
    assert figure("clamp", name) == pytest.approx(expected, abs=1e-4)


# Mirror
@pytest.mark.parametrize("name, expected", [("fuse_ratio", FUSE_RATIO), ("reference_ratio", REFERENCE_RATIO)])
def test_mirror_ratios(name, expected):
    assert figure("mirror", name) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("name, expected", [("fuse_keepalive_ua", 1e6 * FUSE_KEEPALIVE),
                                            ("reference_keepalive_ua", 1e6 * REFERENCE_KEEPALIVE)])
def test_mirror_keepalive_ua(name, expected):
    assert figure("mirror", name) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("name, expected", [("cfuse", 54e-15), ("cref", 64e-15), ("ccross", 4e-15)])
def test_mirror_output_capacitances_hold_the_coupling(name, expected):
    assert figure("mirror", name) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("name", ["gfuse", "gref"])
def test_mirror_outputs_of_the_stand_in_have_no_conductance(name):
    assert figure("mirror", name) == pytest.approx(0.0, abs=1e-12)


# Latch at 24 uA
# The bench brackets -1.2 to 1.236 uA and halves that 6 times.
LATCH_STEP_UA = 2.03 * 0.05 * 24 / 2 ** 6


def test_latch_offset_ua_is_fuse_less_reference():
    offset = figure("latch", "latch_offset_ua")
    assert offset == pytest.approx(-1e6 * LATCH_OFFSET, abs=LATCH_STEP_UA / 2 + 1e-6)


def test_centred_latch_offset_without_end_points():
    offset = figure("latch_centred", "latch_offset_ua")
    assert offset == pytest.approx(-1e6 * LATCH_OFFSET, abs=LATCH_STEP_UA / 2 + 1e-6)


def test_latch_decision_outside_the_centred_bracket_fails():
    returncode, output, log = simulate("latch_off_centre", "tt_27C_1v80")
    assert returncode != 0
    assert "decided outside its bracket" in log
    assert "latch_offset_ua" not in figures(log)


# Whole path
# The search stops at a bracket of 1/8 of 2.5 % of its estimate, or of 2.5 kOhm / 1024
# without one, which is under 7.9 Ohm below 2.5 kOhm. Its result is printed to 0.01 Ohm.
TRIP_STEP_OHM = 0.025 * 2500 / 8


def test_trip_ohm_where_the_latch_inputs_differ_by_the_offset():
    expected = brentq(latch_margin, 1000, 5000, xtol=1e-6)
    print(f"stand-in trip {expected:.3f} Ohm", flush=True)
    assert figure("trip", "trip_ohm") == pytest.approx(expected, abs=TRIP_STEP_OHM / 2 + 0.01)


def test_trip_out_of_the_bisection_fails():
    # A 50 uA latch offset puts the trip above 5 kOhm, so the trip deck prints no trip_kohm.
    returncode, output, log = simulate("trip", "tt_offset_50ua")
    assert returncode != 0
    assert re.search(r"exited with [1-9]", output), "the bench did not exit non-zero"
    assert "error: trip: no value for trip_kohm" in log
    assert "trip_ohm" not in figures(log)


# Noise
def test_noise_ua_of_the_fuse_alone():
    # The replica leg is 1 MOhm, so 4kT/R of the 1.2 kOhm fuse is all but the whole noise.
    thermal = math.sqrt(4 * BOLTZMANN * KELVIN / 1200 * (NOISE_STOP_HZ - NOISE_START_HZ))
    noise = figure("noise_fuse", "noise_ua", corner="tt_replica_1meg")
    assert noise == pytest.approx(1e6 * thermal * 1200 / (1200 + 300), rel=1e-3)


def test_noise_resistor_share_pct_of_the_fuse_alone():
    _, share = read_noise(1200, 300, 1e6)
    assert figure("noise_fuse", "noise_resistor_share_pct", corner="tt_replica_1meg") == pytest.approx(
        share, rel=1e-2)


def test_noise_ua_of_fuse_and_reference():
    noise, _ = read_noise(2400, 100, REPLICA_OHM)
    assert figure("noise", "noise_ua") == pytest.approx(noise, rel=1e-3)


def test_noise_resistor_share_pct_of_fuse_and_reference():
    _, share = read_noise(2400, 100, REPLICA_OHM)
    assert figure("noise", "noise_resistor_share_pct") == pytest.approx(share, rel=1e-3)


# Bank: two switches in series on each leg
BANK_SWITCH_OHM = SWITCH_OHM + GROUP_SWITCH_OHM
BANK_REPLICA_OHM = REPLICA_OHM + GROUP_REPLICA_OHM


@pytest.mark.parametrize("name, expected", [("switch_ohm", SWITCH_OHM), ("group_switch_ohm", GROUP_SWITCH_OHM),
                                            ("replica_switch_ohm", REPLICA_OHM),
                                            ("group_replica_switch_ohm", GROUP_REPLICA_OHM),
                                            ("reference_ohm", REFERENCE_OHM), ("lone_reference_ohm", REFERENCE_OHM)])
def test_bank_switches_give_the_stand_in_resistances(name, expected):
    assert figure("switches64", name) == pytest.approx(expected, rel=1e-6)


def test_bank_trip_ohm_sees_both_switches():
    expected = brentq(latch_margin, 1000, 5000, args=(BANK_SWITCH_OHM, BANK_REPLICA_OHM), xtol=1e-6)
    print(f"stand-in bank trip {expected:.3f} Ohm", flush=True)
    assert figure("trip64", "trip_ohm") == pytest.approx(expected, abs=TRIP_STEP_OHM / 2 + 0.01)


def test_bank_noise_ua_of_fuse_and_reference():
    noise, _ = read_noise(2400, BANK_SWITCH_OHM, BANK_REPLICA_OHM, BANK_SWITCH_OHM)
    assert figure("noise64", "noise_ua") == pytest.approx(noise, rel=1e-3)


def test_bank_noise_resistor_share_pct_of_fuse_and_reference():
    _, share = read_noise(2400, BANK_SWITCH_OHM, BANK_REPLICA_OHM, BANK_SWITCH_OHM)
    assert figure("noise64", "noise_resistor_share_pct") == pytest.approx(share, rel=1e-3)


# Whole bank model on the stand-ins, which have no mismatch
def test_bank_model_trip_against_its_whole_path():
    model = figure("bank_model", "trip_kohm_model")
    path = figure("bank_model", "trip_kohm_transistor")
    error = figure("bank_model", "trip_error_pct")
    assert error == pytest.approx(100 * abs(model - path) / path, abs=1e-3)
    assert error < 1


def test_bank_model_switch_terms_are_the_stand_ins():
    for name, expected in (("switch_ohm", SWITCH_OHM), ("group_switch_ohm", GROUP_SWITCH_OHM),
                           ("replica_switch_ohm", REPLICA_OHM),
                           ("group_replica_switch_ohm", GROUP_REPLICA_OHM)):
        assert figure("bank_model", name) == pytest.approx(expected, rel=1e-4)


def test_bank_model_parameter_file_holds_the_group_switches():
    figure("bank_model", "trip_kohm_model")
    path = ROOT / "build" / "mb_bank_model_tt_27C_1v80" / "spec" / "bank_model" / "tt_27C_1v80" / "parameters.toml"
    text = path.read_text()
    assert "[group]" in text
    assert re.search(r"^group_replica_switch_ohm = 140(\.0*)?\b", text, re.MULTILINE)


def test_bank_model_bit_rates_beside_a_single_fuse():
    intact = figure("bank_model", "misread_log10_intact_fuse")
    blown = figure("bank_model", "misread_log10_blown_fuse")
    zero = figure("bank_model", "misread_log10_bit0")
    one = figure("bank_model", "misread_log10_bit1")
    figure("bank_model", "misread_log10")
    assert intact < zero < intact + math.log10(2) + 0.2
    assert one < blown


def test_bank_model_reports_its_cpu_time():
    _, _, log = simulate("bank_model", "tt_27C_1v80")
    runs = re.findall(r"^cpu time of (\w+): ([0-9.]+) s$", log, re.MULTILINE)
    names = [name for name, _ in runs]
    print(runs, flush=True)
    assert names == ["switches64", "frontend", "clamp", "mirror", "latch", "switches64_mismatch",
                     "clamp_mismatch", "mirror_mismatch", "latch_mismatch", "trip64", "noise64"]
    total = figure("bank_model", "bench_cpu_s")
    assert total >= sum(float(seconds) for _, seconds in runs) - 0.5


# Outside signoff
def bench_alone(environment):
    """Run the switches block straight from the shell, with the given environment."""
    print("running the bench without signoff", flush=True)
    done = subprocess.run([sys.executable, "model/bench.py", "--block", "switches"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    print(done.stdout + done.stderr, flush=True)
    return done


def plain_environment():
    """This process's environment without any SIGNOFF_ variable."""
    return {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}


def test_bench_fails_without_signoff():
    done = bench_alone(plain_environment())
    assert done.returncode != 0
    assert "error: not run by signoff" in done.stdout
    assert "SIGNOFF_HEADER" in done.stdout


def test_bench_fails_without_the_header_alone(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = plain_environment()
    environment.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt_27C_1v80")
    done = bench_alone(environment)
    assert done.returncode != 0
    assert "error: not run by signoff: SIGNOFF_HEADER not set" in done.stdout
    assert not (tmp_path / ".spiceinit").exists(), "the bench wrote into its folder"


def test_bench_fails_on_a_missing_header_file(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    environment = plain_environment()
    environment.update(SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt_27C_1v80")
    done = bench_alone(environment)
    assert done.returncode != 0
    assert "error: SIGNOFF_HEADER names a missing file" in done.stdout
    assert not (tmp_path / ".spiceinit").exists(), "the bench wrote into its folder"
