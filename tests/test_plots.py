import pytest

from tools import plots


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_compliance_sweep_columns(tmp_path):
    path = write(tmp_path, "sweep.txt", "0 0.7 0 0.0258\n0.001 0.75 0.001 0.0259\n")
    volts, amps = plots.read_compliance(path)
    assert volts == [0.7, 0.75]
    assert amps == [0.0258, 0.0259]


@pytest.mark.parametrize("text", ["", "0 0.7 0 zero\n", "0 0.7 0.001 0.0258\n", "0 0.7 0\n"])
def test_compliance_sweep_garbled(tmp_path, text):
    with pytest.raises(plots.PlotError):
        plots.read_compliance(write(tmp_path, "sweep.txt", text))


def test_trim_sweep_needs_every_code(tmp_path):
    good = "".join(f"{code} {20e-3 + code * 1e-4}\n" for code in range(32))
    codes, amps = plots.read_trim_sweep(write(tmp_path, "good.txt", "# header\n" + good))
    assert codes[-1] == 31 and amps[31] == pytest.approx(23.1e-3)
    short = "".join(f"{code} 0.02\n" for code in range(31))
    with pytest.raises(plots.PlotError):
        plots.read_trim_sweep(write(tmp_path, "short.txt", short))


def test_model_sweep_order(tmp_path):
    swapped = [f"{code} {code * 25e-6}" for code in range(1024)]
    swapped[3], swapped[4] = swapped[4], swapped[3]
    with pytest.raises(plots.PlotError):
        plots.read_model_sweep(write(tmp_path, "model.txt", "\n".join(swapped)))


def step(delay):
    """A rise from 0 to 1 mA at 100 ns and back at 600 ns, first order with the given time constant."""
    import math
    time = [n * 1e-9 for n in range(1101)]
    led = []
    for t in time:
        if t < 100e-9:
            led.append(0.0)
        elif t < 600e-9:
            led.append(1e-3 * (1 - math.exp(-(t - 100e-9) / delay)))
        else:
            led.append(led[599] * math.exp(-(t - 600e-9) / delay))
    return [time, led, led, led], [("rise", 100e-9, 600e-9), ("fall", 600e-9, 1100e-9)]


def test_slowest_rise_either_order():
    fast, slow = step(10e-9), step(30e-9)
    assert plots.slowest_rise({"tt": fast, "ff_hot": slow}) == "ff_hot"
    assert plots.slowest_rise({"tt": slow, "ff_hot": fast}) == "tt"


def write_model_run(folder, name, offset):
    run = folder / name / "model"
    run.mkdir(parents=True)
    for listing, scale in zip(plots.MODEL_SWEEPS, (1.0 + offset, 1.0)):
        (run / listing).write_text("".join(f"{code} {code * 25e-6 * scale:.9e}\n" for code in range(1024)))


def test_model_samples_pair_before_and_after(tmp_path):
    write_model_run(tmp_path, "tt_sample_2", 0.02)
    write_model_run(tmp_path, "tt_sample_1", 0.01)
    write_model_run(tmp_path, "ss_cold_sample_1", 0.5)
    samples = plots.model_samples(tmp_path)
    assert len(samples) == 2
    untrimmed, trimmed = samples[0]
    assert untrimmed[1023] == pytest.approx(1023 * 25e-6 * 1.01) and trimmed[1023] == pytest.approx(1023 * 25e-6)


def test_model_samples_need_both_listings(tmp_path):
    write_model_run(tmp_path, "tt_sample_1", 0.01)
    (tmp_path / "tt_sample_1" / "model" / "untrimmed.txt").unlink()
    with pytest.raises(plots.PlotError):
        plots.model_samples(tmp_path)
    with pytest.raises(plots.PlotError):
        plots.model_samples(tmp_path / "nothing")
