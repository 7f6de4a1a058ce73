import dataclasses
from pathlib import Path

import numpy as np
import pytest

from akapam import channel
from script_loader import load_script

ROOT = Path(__file__).resolve().parent.parent
RLGC = ROOT / "channel" / "rlgc.toml"


@pytest.fixture(scope="module")
def rlgc():
    return channel.load_rlgc(RLGC)


def lossless(rlgc):
    # 240 nH/m over 150 pF/m is exactly 40 ohm, 6.0 ps/mm
    return dataclasses.replace(rlgc, r_dc=0.0, r_skin=0.0, loss_tangent=0.0,
                               inductance_self=240e-9, capacitance_self=150e-12)


def two_port(chain, port_impedance=40.0):
    f = np.array([0.0, 5e9, 10e9])
    s = channel.chain_to_s(np.broadcast_to(chain, (3, 2, 2)).astype(complex), port_impedance)
    import skrf
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="Hz"), s=s, z0=port_impedance)


# Loss of known networks

def test_lossless_matched_line_has_no_loss(rlgc):
    f = channel.frequency_grid(20e9, 1e9)
    line = channel.clock_network(lossless(rlgc), f)
    assert channel.insertion_loss_db(line, 1, 0, 10e9) == pytest.approx(0.0, abs=1e-9)
    assert abs(line.s[10, 0, 0]) < 1e-9
    assert channel.phase_delay(line, 1, 0, 10e9) == pytest.approx(150e-12, rel=1e-6)


def test_series_resistor_loss():
    # 80 ohm between 40 ohm ports halves the far voltage
    network = two_port(np.array([[1.0, -80.0], [0.0, 1.0]]))
    assert channel.insertion_loss_db(network, 1, 0, 10e9) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert network.s[2, 0, 0].real == pytest.approx(0.5)


def test_shunt_resistor_loss():
    # 20 ohm to ground: 40 || 20 over 40 + (40 || 20) gives 0.25 at the far port, S21 = 0.5
    network = two_port(np.array([[1.0, 0.0], [-1 / 20.0, 1.0]]))
    assert channel.insertion_loss_db(network, 1, 0, 10e9) == pytest.approx(20 * np.log10(2), abs=1e-9)
    assert network.s[2, 0, 0].real == pytest.approx(-0.5)


def test_loss_off_grid_raises(rlgc):
    line = channel.clock_network(rlgc, channel.frequency_grid(20e9, 1e9))
    with pytest.raises(ValueError):
        channel.insertion_loss_db(line, 1, 0, 10.5e9)


# Coupled lines

def test_uncoupled_lines_have_no_crosstalk(rlgc):
    quiet = dataclasses.replace(rlgc, inductance_adjacent=0.0, inductance_outer=0.0,
                                capacitance_adjacent=0.0, capacitance_outer=0.0)
    f = channel.frequency_grid(20e9, 1e9)
    lines = channel.coupled_network(quiet, f)
    clock = channel.clock_network(quiet, f)
    assert np.max(np.abs(lines.s[:, 4, 0])) < 1e-12
    assert np.max(np.abs(lines.s[:, 1, 0])) < 1e-12
    assert np.allclose(lines.s[:, 4, 1], clock.s[:, 1, 0], atol=1e-12)


def test_coupled_lines_meet_their_targets(rlgc):
    f = np.array([0.0, 10e9])
    lines = channel.coupled_network(rlgc, f)
    assert 5.8 <= channel.insertion_loss_db(lines, 4, 1, 10e9) <= 6.2
    for neighbour in (0, 2):
        assert -36 <= channel.transfer_db(lines, 4, neighbour, 10e9) <= -34


def test_ladder_follows_the_lines(rlgc):
    f = channel.frequency_grid(20e9, 100e6)
    ladder = channel.build_ladder(rlgc, 120, 20, 6, 4)
    exact = channel.coupled_network(rlgc, f)
    lumped = channel.ladder_network(ladder, f, 3)
    assert channel.insertion_loss_db(lumped, 4, 1, 10e9) == pytest.approx(
        channel.insertion_loss_db(exact, 4, 1, 10e9), abs=0.05)
    assert channel.transfer_db(lumped, 4, 0, 10e9) == pytest.approx(
        channel.transfer_db(exact, 4, 0, 10e9), abs=0.3)


# Pulse reference and error measure

def test_pulse_through_lossless_line(rlgc):
    f = channel.frequency_grid(80e9, 10e6)
    line = channel.clock_network(lossless(rlgc), f)
    time, far = channel.far_end_pulse(line, 1, 0, 50e-12, 12e-12, 20e-12)
    # Half the source swing arrives 150 ps late; the plateau runs from 182 to 220 ps
    plateau = (time > 185e-12) & (time < 217e-12)
    assert np.allclose(far[plateau], 0.5, atol=0.01)
    assert abs(far[time < 165e-12]).max() < 0.01
    assert abs(far[(time > 240e-12) & (time < 2e-9)]).max() < 0.01


def test_pulse_error_of_identical_pulses_is_zero():
    pulse = np.sin(np.linspace(0, np.pi, 101))
    assert channel.pulse_error_pct(pulse, pulse.copy()) == 0.0


def test_pulse_error_of_scaled_pulse():
    pulse = np.sin(np.linspace(0, np.pi, 101))
    assert channel.pulse_error_pct(1.1 * pulse, pulse) == pytest.approx(10.0)
    assert channel.pulse_error_pct(-pulse, pulse) == pytest.approx(200.0)


@pytest.mark.parametrize("response, reference", [
    (np.ones(5), np.ones(6)),
    (np.array([]), np.array([])),
    (np.array([1.0, np.nan]), np.array([1.0, 1.0])),
    (np.ones(4), np.zeros(4)),
])
def test_pulse_error_rejects_bad_waveforms(response, reference):
    with pytest.raises(ValueError):
        channel.pulse_error_pct(response, reference)


# Inputs

def test_missing_rlgc_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        channel.load_rlgc(tmp_path / "absent.toml")


@pytest.mark.parametrize(
    "original, edited, match",
    [
        ("r_skin", "r_skinny", "r_skin"),
        ("length = 25e-3", 'length = "long"', None),
        ("mutual_adjacent = 12e-9", "mutual_adjacent = 200e-9", None),
    ],
    ids=["missing key", "garbled value", "unphysical coupling"],
)
def test_rlgc_bad_definition_raises(tmp_path, original, edited, match):
    path = tmp_path / "rlgc.toml"
    path.write_text(RLGC.read_text().replace(original, edited))
    with pytest.raises(ValueError, match=match):
        channel.load_rlgc(path)


def test_rlgc_unreadable_file_raises(tmp_path):
    path = tmp_path / "rlgc.toml"
    path.write_text("length = [")
    with pytest.raises(Exception):
        channel.load_rlgc(path)


def load_post():
    return load_script("benches/channel_post.py", "channel_post")


def test_pulse_reader(tmp_path):
    post = load_post()
    time = np.arange(20) * 1e-12
    path = tmp_path / "pulse.txt"
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]),
               header="time v(far_v) time v(clock_far)", comments="")
    read_time, victim, clock = post.read_pulses(path)
    assert np.allclose(read_time, time)
    assert np.allclose(victim, 2 * time) and np.allclose(clock, 3 * time)

    np.savetxt(path, np.column_stack([time, time * 2]), header="time v(far_v)", comments="")
    with pytest.raises(ValueError):
        post.read_pulses(path)
    path.write_text("time v(far_v) time v(clock_far)\n1 2 1 3\n")
    with pytest.raises(ValueError):
        post.read_pulses(path)
    np.savetxt(path, np.column_stack([time, time * 2, time, time * 3]))
    with pytest.raises(ValueError):
        post.read_pulses(path)
    with pytest.raises(OSError):
        post.read_pulses(tmp_path / "absent.txt")
