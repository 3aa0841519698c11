import pytest

from kraalhold.noisesplit import SplitError, group_power, main, read_split, report

DEVICES = {
    "m.xdut.xcore.xota.xmip.msky130_fd_pr__pfet_01v8": 30e-6,
    "m.xdut.xcore.xota.xmin.msky130_fd_pr__pfet_01v8": 40e-6,
    "m.xdut.xcore.xota.xmsp1.msky130_fd_pr__nfet_01v8": 60e-6,
    "m.xdut.xcore.xota.xmcnp.msky130_fd_pr__nfet_01v8": 20e-6,
    "m.xdut.xcore.xota.xmcpn.msky130_fd_pr__pfet_01v8": 10e-6,
    "m.xdut.xcore.xota.xmpp.msky130_fd_pr__pfet_01v8": 20e-6,
    "m.xnext.xsamp.xmn.msky130_fd_pr__nfet_01v8_lvt": 10e-6,
    "m.xdut.xflip.xfp.xtg.xmn.msky130_fd_pr__nfet_01v8_lvt": 10e-6,
}


def split_text(devices=DEVICES, total=None):
    if total is None:
        total = sum(value * value for value in devices.values()) ** 0.5
    lines = ["inoise_total = 1.0e+03", f"onoise_total = {total:.10e}"]
    for name, value in devices.items():
        lines.append(f"onoise_total.{name} = {value:.10e}")
        lines.append(f"onoise_total.{name}.id = {0.9 * value:.10e}")
        lines.append(f"onoise_total.{name}.1overf = {0.1 * value:.10e}")
    return "\n".join(lines) + "\n"


def figures(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


def test_groups_add_as_powers():
    total, devices = read_split(split_text())
    values = figures(report(total, group_power(devices)))
    # pair 30 and 40 uV add to 50 uV, and the sink alone is 60 uV
    assert values["split_pair_uv"] == pytest.approx(50.0, abs=0.01)
    assert values["split_sinks_uv"] == pytest.approx(60.0, abs=0.01)
    assert values["split_load_uv"] == pytest.approx(10.0, abs=0.01)
    assert values["split_switches_uv"] == pytest.approx(10.0, abs=0.01)
    assert values["split_nef"] == pytest.approx(total * total / 2.5e-9, rel=1e-3)
    assert sum(value for name, value in values.items() if name.endswith("_pct")) == pytest.approx(100, abs=0.1)


def test_sink_and_source_are_not_swapped():
    swapped = dict(DEVICES)
    swapped["m.xdut.xcore.xota.xmsp1.msky130_fd_pr__nfet_01v8"] = 20e-6
    swapped["m.xdut.xcore.xota.xmpp.msky130_fd_pr__pfet_01v8"] = 60e-6
    total, devices = read_split(split_text(swapped))
    values = figures(report(total, group_power(devices)))
    assert values["split_sinks_uv"] == pytest.approx(20.0, abs=0.01)
    assert values["split_sources_uv"] == pytest.approx(60.0, abs=0.01)


def test_extracted_names_fail():
    renamed = {f"m.xdut.xcore.x{index}.msky130_fd_pr__nfet_01v8": value for index, value in enumerate(DEVICES.values())}
    total, devices = read_split(split_text(renamed))
    with pytest.raises(SplitError, match="no device of group"):
        group_power(devices)


def test_total_that_disagrees_fails():
    total, devices = read_split(split_text(total=200e-6))
    with pytest.raises(SplitError, match="add up"):
        report(total, group_power(devices))


@pytest.mark.parametrize("text", ["", "onoise_total = nan x\n", "onoise_total.m.a = 1e-6\n", "garbled line\n"])
def test_garbled_split_fails(text):
    with pytest.raises(SplitError):
        read_split(text)


def test_missing_file_fails(tmp_path, capsys):
    assert main(["--dir", str(tmp_path)]) == 1
    assert "noisesplit" in capsys.readouterr().err
