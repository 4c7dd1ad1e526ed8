"""CPU report of a sign-off run"""

import pytest

from coast import cpu_report

CONFIG = """
[[bench]]
name = "channel"
deck = "benches/channel.sp"

[[bench]]
name = "lane"
command = "python -m coast.lane_bench"

[[bench]]
name = "flow"
command = "python -m coast.flow_bench"
"""


def write_log(folder, text):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


@pytest.fixture
def run(tmp_path):
    config = tmp_path / "coast.toml"
    config.write_text(CONFIG)
    output = tmp_path / "out"
    write_log(output / "spec" / "lane" / "tt_25c", "lane: 10 CPU seconds in all, 9 of them in ngspice\n"
              "lane: 1500 CPU seconds in all, 1490 of them in ngspice\nerrors = 0\n")
    write_log(output / "spec" / "lane" / "ss_0c", "lane: 1700.5 CPU seconds in all\n")
    write_log(output / "spec" / "flow" / "tt_25c", "flow: 1200.0 CPU seconds in all\n")
    write_log(output / "faults" / "slip" / "run" / "spec" / "flow" / "tt_25c", "flow: 400 CPU seconds in all\n")
    return config, output


def test_sum_over_spec_and_faults(run, capsys):
    config, output = run
    assert cpu_report.main([str(output), "--config", str(config)]) == 0
    printed = capsys.readouterr().out
    assert "3200 in all" in printed
    assert "1500 to    1700 CPU s a run" in printed
    assert "fault slip" in printed
    assert "4800 CPU s, 80.0 CPU minutes" in printed
    assert "not summed" in printed and "channel" in printed


def test_last_line_of_own_bench(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("model: 900 CPU seconds in all\nlane: 30 CPU seconds in all\nlane: 20 CPU seconds in all\n")
    assert cpu_report.bench_seconds(log, "lane") == 20
    assert cpu_report.bench_seconds(log, "model") == 900


def test_least_and_most_in_both_orders(tmp_path):
    for first, second in ((100, 300), (300, 100)):
        table = {("spec", "lane"): {"a": first, "b": second}}
        line = cpu_report.report(table, [])[0]
        assert "100 to     300" in line


def test_missing_line_fails(run):
    config, output = run
    (output / "spec" / "lane" / "ss_0c" / "command.log").write_text("lane: done\n")
    assert cpu_report.main([str(output), "--config", str(config)]) == 1


def test_garbled_number_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("lane: 1.2.3 CPU seconds in all\n")
    with pytest.raises(cpu_report.CpuReportError):
        cpu_report.bench_seconds(log, "lane")


def test_missing_log_fails(run):
    config, output = run
    (output / "spec" / "flow" / "tt_25c" / "command.log").unlink()
    assert cpu_report.main([str(output), "--config", str(config)]) == 1


def test_missing_output_fails(tmp_path, run):
    config, _ = run
    assert cpu_report.main([str(tmp_path / "nothing"), "--config", str(config)]) == 1
