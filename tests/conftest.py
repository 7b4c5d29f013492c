import os
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

SCRIPTS = Path(__file__).resolve().parent.parent / "scripts"
sys.path.insert(0, str(SCRIPTS))

VDD = 1.2
RAMP = 20e-12


# SYNTHETIC WAVEFORMS

def logic_wave(edges, levels, stop, initial=0, vdd=VDD, ramp=RAMP):
    """Vertices of a logic signal that switches to levels[i] at edges[i], crossing vdd/2 exactly there."""
    times, values, level = [0.0], [initial * vdd], initial
    for edge, new in zip(edges, levels):
        if new != level:
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [level * vdd, new * vdd]
            level = new
    times.append(stop)
    values.append(level * vdd)
    return np.array(times), np.array(values)


def clocked_bits(edges, output, stop, vdd=VDD):
    """clk0 rising at edges with 50% duty, and bit0..bit7 set to output[k] (+-1) just after edges[k]."""
    period = np.median(np.diff(edges))
    clock_edges = np.ravel(np.column_stack([edges, edges + period / 2]))
    columns = {"v(clk0)": logic_wave(clock_edges, np.tile([1, 0], len(edges)), stop, vdd=vdd)}
    for index in range(8):
        columns[f"v(bit{index})"] = logic_wave(edges + 0.02 * period, (output[:, index] + 1) / 2, stop, vdd=vdd)
    return columns


def constant(value, stop):
    return np.array([0.0, stop]), np.array([value, value])


def on_grid(signals):
    """Union of every signal's vertices, each signal interpolated onto it, time first."""
    time = np.unique(np.concatenate([times for times, _ in signals.values()]))
    columns = {"time": time}
    for name, (times, values) in signals.items():
        columns[name] = np.interp(time, times, values)
    return columns


# RUN FOLDER

class RunFolder:
    def __init__(self, path, monkeypatch, capsys):
        self.path = path
        self.capsys = capsys
        monkeypatch.setenv("SIGNOFF_DIR", str(path))
        monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
        monkeypatch.setenv("SIGNOFF_CORNER", "typ")

    def write(self, name, columns):
        names = list(columns)
        table = np.column_stack([columns[key] for key in names])
        with open(self.path / name, "w") as file:
            file.write(" ".join(f"{key:<15s}" for key in names) + "\n")
            np.savetxt(file, table, fmt="% .8e", delimiter="  ")

    def log(self, **values):
        lines = ["Circuit: test deck", "", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
        lines += [f"{key} = {value}" for key, value in values.items()]
        lines += ["tdelay              =  1.234560e-09 targ=  2.0e-09 trig=  1.0e-09", "ngspice-43 done"]
        (self.path / "run.log").write_text("\n".join(lines) + "\n")

    def run(self, main, *arguments):
        self.capsys.readouterr()
        code = main(*arguments)
        captured = self.capsys.readouterr()
        figures = {}
        for line in captured.out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        return SimpleNamespace(code=code, figures=figures, error=captured.err)


def run_script(module, folder, *arguments):
    """Run a post script as its bench does, from the project's root with SIGNOFF_DIR at folder."""
    script = Path(module.__file__)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(script), *arguments], capture_output=True, text=True,
                          env=environment, cwd=script.parent.parent)


@pytest.fixture
def run_folder(tmp_path, monkeypatch, capsys):
    return RunFolder(tmp_path, monkeypatch, capsys)


@pytest.fixture
def post_script():
    return run_script


@pytest.fixture
def signals():
    return SimpleNamespace(logic=logic_wave, constant=constant, bits=clocked_bits, grid=on_grid, vdd=VDD)
