import importlib.util
from pathlib import Path

import numpy as np
import pytest

from sabagc import channel, ngspice

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = ROOT / "bench" / "channel" / "make_channel.py"
NETLIST = ROOT / "bench" / "channel" / "channel.spice"
CONDUCTORS = ["1p", "1n", "2p", "2n", "3p", "3n"]

EDGE = 80e-12
WIDTH = 500e-12
START = 100e-12


def control(analysis, lets, table):
    names = " ".join(f"{name}_re {name}_im" if phasor else name for name, _, phasor in lets)
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", analysis]
    for name, expression, phasor in lets:
        if phasor:
            lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
        else:
            lines.append(f"let {name} = {expression}")
    lines += [f"wrdata {table} {names}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def channel_instance(tag, driven, source):
    """One channel with 50 ohm on every port, the driven line fed by V sources of value source(polarity)."""
    ends = {f"{end}{c}": f"{end}{c}_{tag}" for c in CONDUCTORS for end in ("in", "out")}
    lines = [f"xch{tag} " + " ".join(ends[f"in{c}"] for c in CONDUCTORS) + " "
             + " ".join(ends[f"out{c}"] for c in CONDUCTORS) + " 0 channel"]
    for port, net in ends.items():
        if port.startswith("in") and port[2] == driven:
            polarity = 1 if port.endswith("p") else -1
            lines.append(f"v{net} s{net} 0 {source(polarity)}")
            lines.append(f"r{net} s{net} {net} 50")
        else:
            lines.append(f"r{net} {net} 0 50")
    return lines


def victim_out(tag):
    return f"v(out2p_{tag}) - v(out2n_{tag})"


def ac_source(polarity):
    return f"dc 0 ac {0.5 * polarity}"


def pulse_source(polarity):
    top = WIDTH - EDGE
    return f"pulse(0 {0.5 * polarity} {START} {EDGE} {EDGE} {top} 1)"


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("channel")


@pytest.fixture(scope="module")
def at_1ghz(folder):
    lines = ["* channel at 1 GHz", f".include {NETLIST}"]
    for line in "213":
        lines += channel_instance(line, line, ac_source)
    lets = [(f"d{line}", victim_out(line), True) for line in "213"]
    ngspice.run("\n".join(lines) + "\n" + control("ac lin 3 0.99e9 1.01e9", lets, "spot.txt"), folder, "spot")
    frequency, phasors = channel.read_ac(folder / "spot.txt", ["d2", "d1", "d3"])
    return {name: channel.at(frequency, channel.sdd21(phasor, 0), 1e9)
            for name, phasor in zip(["victim", "aggressor1", "aggressor3"], phasors)}


def test_netlist_matches_its_generator():
    spec = importlib.util.spec_from_file_location("make_channel", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert NETLIST.read_text() == generator.netlist()


def test_victim_loss_at_1ghz(at_1ghz):
    assert channel.db(at_1ghz["victim"]) == pytest.approx(-4.0, abs=0.25)


@pytest.mark.parametrize("aggressor", ["aggressor1", "aggressor3"])
def test_fext_from_each_neighbour_at_1ghz(at_1ghz, aggressor):
    assert channel.db(at_1ghz[aggressor]) == pytest.approx(-42.0, abs=1.0)


def test_pulse_agrees_with_fft_of_s21(folder):
    lines = ["* channel pulse", f".include {NETLIST}"] + channel_instance("2", "2", pulse_source)
    ngspice.run("\n".join(lines) + "\n" + control("tran 1p 12n 0 1p", [("vd", victim_out("2"), False)],
                                                  "tran.txt"), folder, "tran")
    lines = ["* channel sweep", f".include {NETLIST}"] + channel_instance("2", "2", ac_source)
    ngspice.run("\n".join(lines) + "\n" + control("ac lin 2000 10meg 20g", [("vd", victim_out("2"), True)],
                                                  "sweep.txt"), folder, "sweep")

    simulated = ngspice.table(folder / "tran.txt", ["time", "vd"])
    time = np.arange(0, 12e-9, 1e-12)
    transient = np.interp(time, simulated["time"], simulated["vd"])
    frequency, (phasor,) = channel.read_ac(folder / "sweep.txt", ["vd"])
    source = channel.trapezoid(time, START, EDGE, WIDTH)
    computed = channel.pulse(frequency, channel.sdd21(phasor, 0), time, source)

    peak = transient.max()
    assert 0.2 < peak < 0.5
    assert np.max(np.abs(computed - transient)) < 0.03 * peak


# Measurement code against known answers

def two_port(name, folder, load, sweep):
    """A differential source of 1 V with 50 ohm a side into `load` lines, ends loaded with 50 ohm a side."""
    lines = [f"* {name}", "vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac -0.5",
             "rsp sp ip 50", "rsn sn in 50", "rlp op 0 50", "rln on 0 50"] + load
    lets = [("vp", "v(op)", True), ("vn", "v(on)", True)]
    ngspice.run("\n".join(lines) + "\n" + control(sweep, lets, f"{name}.txt"), folder, name)
    frequency, (out_p, out_n) = channel.read_ac(folder / f"{name}.txt", ["vp", "vn"])
    return frequency, channel.sdd21(out_p, out_n)


def test_resistive_divider_has_flat_s21(tmp_path):
    # 100 ohm in each leg between 50 ohm ends passes half the wave
    load = ["rp ip op 100", "rn in on 100"]
    frequency, s21 = two_port("divider", tmp_path, load, "ac dec 5 1meg 10g")
    assert np.allclose(s21, 0.5, atol=1e-4)
    assert channel.db(channel.at(frequency, s21, 1e9)) == pytest.approx(-6.02, abs=0.01)


def test_swapped_legs_reverse_the_sign(tmp_path):
    load = ["rp ip on 100", "rn in op 100"]
    _, s21 = two_port("swapped", tmp_path, load, "ac dec 5 1meg 10g")
    assert np.allclose(s21, -0.5, atol=1e-4)


def ramp_response(time, tau):
    """First-order low-pass response to t u(t)."""
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def rc_pulse(time, tau, amplitude):
    """The trapezoid of channel.trapezoid through 1 / (1 + s tau), at the far end (half the source)."""
    corners = [(START, 1), (START + EDGE, -1), (START + WIDTH, -1), (START + WIDTH + EDGE, 1)]
    return amplitude / 2 / EDGE * sum(sign * ramp_response(time - corner, tau) for corner, sign in corners)


def test_rc_low_pass_gives_the_known_pulse(tmp_path):
    # 8 pF on each end against 25 ohm (two 50 ohm in parallel) is a 200 ps pole
    load = ["rp ip op 1m", "rn in on 1m", "cp op 0 8p", "cn on 0 8p"]
    frequency, s21 = two_port("rc", tmp_path, load, "ac lin 4000 5meg 20g")
    time = np.arange(0, 8e-9, 1e-12)
    computed = channel.pulse(frequency, s21, time, channel.trapezoid(time, START, EDGE, WIDTH, 0.8))
    expected = rc_pulse(time, 200e-12, 0.8)
    assert np.max(np.abs(computed - expected)) < 0.005 * expected.max()


def test_delay_moves_the_pulse_later():
    delay = 300e-12
    time = np.arange(0, 4e-9, 1e-12)
    frequency = np.fft.rfftfreq(len(time), 1e-12)
    computed = channel.pulse(frequency, np.exp(-2j * np.pi * frequency * delay), time,
                             channel.trapezoid(time, START, EDGE, WIDTH))
    expected = channel.trapezoid(time, START + delay, EDGE, WIDTH, 0.5)
    assert np.max(np.abs(computed - expected)) < 0.005


def test_at_refuses_a_frequency_outside_the_sweep():
    with pytest.raises(channel.ChannelError):
        channel.at([1e6, 1e9], [1, 1], 2e9)


def test_uneven_time_is_refused():
    time = np.sort(np.random.default_rng(3).uniform(0, 1e-9, 100))
    with pytest.raises(channel.ChannelError):
        channel.pulse([0, 1e9], [1, 1], time, np.ones(100))


def test_missing_table_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        channel.read_ac(tmp_path / "absent.txt", ["vd"])


@pytest.mark.parametrize("text", [
    "frequency vd_re vd_im\n1e6 0.5 0.0\n2e6 0.5\n",
    "frequency vd_re vd_im\n1e6 0.5 0.0\n2e6 half 0.0\n",
    "frequency vd_re\n1e6 0.5\n2e6 0.5\n",
    "frequency vd_re vd_im\n2e6 0.5 0.0\n1e6 0.5 0.0\n",
    "frequency vd_re vd_im\n1e6 0.5 0.0\n2e6 nan 0.0\n",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises((ngspice.SimulationError, ValueError)):
        channel.read_ac(path, ["vd"])
