import pytest

from grainclk import plots


def write_oscillator_run(run, corner, bands=16, drop=None):
    folder = run / "spec" / "oscillator" / corner
    folder.mkdir(parents=True)
    lines = ["Circuit: oscillator"]
    for band in range(bands):
        for millivolts in (500, 850, 1200):
            if (band, millivolts) == drop:
                continue
            frequency = (400 + 40 * band) * (1 + 0.45 * (millivolts - 850) / 1000)
            lines.append(f"f_b{band:02d}_v{millivolts:04d}_mhz = {frequency:.3f}")
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def test_tuning_plot_from_recorded_runs(tmp_path):
    runs = {}
    for corner in plots.CORNERS:
        run = tmp_path / f"oscillator-{corner[:2]}"
        write_oscillator_run(run, corner)
        runs[corner] = run
    table = plots.oscillator_table(runs["tt_27C_1v80"], "tt_27C_1v80")
    assert sorted(table) == list(range(16))
    assert table[3][1] == (0.85, pytest.approx(520e6))
    path = tmp_path / "plots" / "tuning_curves.png"
    plots.plot_tuning(runs, path)
    assert 0 < path.stat().st_size < 100_000


def test_missing_run_folder_names_the_command(tmp_path):
    with pytest.raises(plots.PlotError, match="signoff sim signoff/grainclk.toml oscillator --corner ss_125C_1v71"):
        plots.oscillator_table(tmp_path / "oscillator-ss", "ss_125C_1v71")
    with pytest.raises(plots.PlotError, match="loop_whole"):
        plots.plot_lock(tmp_path / "loop_whole-tt", tmp_path / "lock.png")


def test_truncated_oscillator_log_fails(tmp_path):
    write_oscillator_run(tmp_path, "tt_27C_1v80", drop=(15, 1200))
    with pytest.raises(plots.PlotError, match="band 15"):
        plots.oscillator_table(tmp_path, "tt_27C_1v80")


def test_word_of_a_recorded_loop_command(tmp_path):
    (tmp_path / "command.log.cmd").write_text(
        "cd /x && bash -e -o pipefail -c 'python3 -m grainclk.loop --whole --n-int 12 --f-frac 0x0800 --periods 50'\n")
    assert plots.command_options(tmp_path) == (12, 0x0800)
    (tmp_path / "command.log.cmd").write_text("cd /x && bash -e -o pipefail -c 'python3 -m grainclk.loop --whole'\n")
    assert plots.command_options(tmp_path) == (19, 0xF000)


@pytest.mark.parametrize("corner, vdd", [("tt_27C_1v80", 1.8), ("ss_125C_1v71", 1.71), ("ff_m40C_1v89", 1.89)])
def test_supply_of_a_corner(corner, vdd):
    assert plots.vdd_of(corner) == pytest.approx(vdd)


def test_corner_without_supply_fails():
    with pytest.raises(plots.PlotError):
        plots.vdd_of("nokit_typical")
