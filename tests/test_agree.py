import math
import re

import numpy as np
import pytest

from umarel import agree, loop, model
from umarel.constants import FS, TEST_AMPLITUDE, TONE_FREQUENCY
from umarel.transient import RECORD_CYCLES, WaveformError

from waves import VDD, logic, write_waves

T = 1 / FS
TCLK0 = 20e-9
P1E_DELAY = 3e-9


def ip_file(folder, release_edge, valid_edge, cycles=None, valid=True, released=True, p1e_runs=True, seed=5):
    """rst falls 20 ns after edge release_edge, valid rises 0.3 cycles after edge valid_edge.

    The decision held at edge k is decisions[k]; dout takes it at 0.51 cycles after edge k - 1.
    """
    cycles = valid_edge + RECORD_CYCLES + 4 if cycles is None else cycles
    edges = TCLK0 + np.arange(cycles) * T
    decisions = np.random.default_rng(seed).choice([0, 1], size=cycles)
    changes = [edges[k - 1] + 0.51 * T for k in range(1, cycles) if decisions[k] != decisions[k - 1]]
    stop = edges[-1] + 0.4 * T
    tone = np.linspace(0.0, stop, 400)

    signals = {
        "v(clk)": logic(np.ravel(np.column_stack([edges, edges + T / 2]))),
        "v(dout)": logic(changes, high_first=bool(decisions[0])),
        "v(valid)": logic([edges[valid_edge] + 0.3 * T] if valid else []),
        "v(inp)": (tone, VDD / 2 + 0.15 * np.sin(2 * np.pi * TONE_FREQUENCY * tone)),
        "v(inn)": (tone, VDD / 2 - 0.15 * np.sin(2 * np.pi * TONE_FREQUENCY * tone)),
        "v(xip.rst)": logic([edges[release_edge] + 20e-9] if released else [], high_first=True),
        # p1e runs through reset too, falling just after every edge
        "v(xip.xcore.p1e)": logic(
            np.ravel(np.column_stack([edges + P1E_DELAY, edges + 0.52 * T])) if p1e_runs else [], high_first=True
        ),
    }
    folder.mkdir(exist_ok=True)
    write_waves(folder / "ip.txt", stop, signals)
    return folder, np.where(decisions == 1, 1, -1), edges


@pytest.mark.parametrize("release_edge, valid_edge", [(3, 14), (5, 14), (3, 17)])
def test_window_settle_count_and_input_phase(tmp_path, release_edge, valid_edge):
    folder, decisions, edges = ip_file(tmp_path, release_edge, valid_edge)
    bits, settle, phase = agree.transistor_window(folder, VDD)

    # the first edge after VALID still reads the cycle VALID rose in, so the window opens one later
    first = valid_edge + 2
    assert np.array_equal(bits, decisions[first : first + RECORD_CYCLES])
    # the decision held at edge R + 1 is the model's cycle 0
    assert settle == first - (release_edge + 1)
    assert phase == pytest.approx(2 * math.pi * TONE_FREQUENCY * (edges[release_edge] + P1E_DELAY), abs=1e-9)


def test_phase_moves_with_the_release_cycle(tmp_path):
    early = agree.transistor_window(ip_file(tmp_path / "early", 3, 14)[0], VDD)
    late = agree.transistor_window(ip_file(tmp_path / "late", 4, 14)[0], VDD)
    assert early[1] - late[1] == 1
    assert late[2] - early[2] == pytest.approx(2 * math.pi * TONE_FREQUENCY / FS, abs=1e-9)


def test_valid_that_never_rises_fails(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14, valid=False)
    with pytest.raises(WaveformError, match="valid never rose"):
        agree.transistor_window(folder, VDD)


def test_rst_that_never_falls_fails(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14, released=False)
    with pytest.raises(WaveformError, match="rst never fell"):
        agree.transistor_window(folder, VDD)


def test_window_cut_short_fails(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14, cycles=14 + RECORD_CYCLES)
    with pytest.raises(WaveformError, match=f"only {RECORD_CYCLES - 2} clock edges"):
        agree.transistor_window(folder, VDD)


def test_missing_p1e_fails(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14)
    path = folder / "ip.txt"
    path.write_text(path.read_text().replace("v(xip.xcore.p1e)", "v(xip.xcore.p2e)", 1))
    with pytest.raises(WaveformError, match="p1e"):
        agree.transistor_window(folder, VDD)


def test_p1e_that_never_falls_fails(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14, p1e_runs=False)
    with pytest.raises(WaveformError, match="p1e"):
        agree.transistor_window(folder, VDD)


def test_truncated_waveforms_fail(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14)
    path = folder / "ip.txt"
    text = path.read_text()
    path.write_text(text[: len(text) // 2] + "\n1.0e-05 0.9\n")
    with pytest.raises(WaveformError):
        agree.transistor_window(folder, VDD)


# IP levels

needs_kit = pytest.mark.skipif(not agree.STANDARD_CELLS.is_file(), reason="the kit's sky130_fd_sc_hd.spice is not installed")


def subcircuits(text):
    return re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)


@needs_kit
def test_levels_copy_the_missing_kit_cells_and_fill_root(tmp_path):
    netlist = tmp_path / "netlist.spice"
    netlist.write_text(".SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ENDS\n")
    kit, top = agree.ip_levels(tmp_path, netlist)

    assert kit == tmp_path / "standard_cells.spice"
    assert top == tmp_path / "umarel.spice"
    copied = kit.read_text()
    assert copied.startswith("* copied at run time")
    assert subcircuits(copied) == ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]
    assert len(re.findall(r"^\.ends\b", copied, re.MULTILINE)) == 3
    assert re.search(r"^\.subckt sky130_fd_sc_hd__inv_4 A VGND VNB VPB VPWR Y$", copied, re.MULTILINE)

    text = top.read_text()
    assert "$ROOT" not in text
    assert f'sim_args=["{agree.REPOSITORY}/build/rtl/wake.vvp"]' in text
    assert f".include {agree.CELLS / 'umarel_core.spice'}\n" in text
    assert ".subckt umarel " in text


@needs_kit
def test_levels_copy_nothing_the_netlist_defines(tmp_path):
    netlist = tmp_path / "netlist.spice"
    names = ["buf_2", "inv_1", "inv_2", "inv_4"]
    netlist.write_text("".join(f".subckt sky130_fd_sc_hd__{name} A Y\n.ends\n" for name in names))
    kit, _ = agree.ip_levels(tmp_path, netlist)
    assert subcircuits(kit.read_text()) == []


def test_levels_fail_on_a_cell_the_kit_lacks(tmp_path, monkeypatch):
    library = tmp_path / "library.spice"
    library.write_text(".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    monkeypatch.setattr(agree, "STANDARD_CELLS", library)
    netlist = tmp_path / "netlist.spice"
    netlist.write_text("* empty\n")
    with pytest.raises(ValueError, match="sky130_fd_sc_hd__buf_2"):
        agree.ip_levels(tmp_path, netlist)


# driven model against a record of states

def loop_record(taps, cycles=120):
    """States, input and decisions of the ideal loop in the transistor record's order."""
    u = loop.tone(TEST_AMPLITUDE, TONE_FREQUENCY, cycles + 1)
    run = loop.run(u, taps)
    # the loop's y(n) takes u(n); the record's y[k + 1] takes the u[k] frozen after edge k
    return {"y1": run.y1[:cycles], "y2": run.y2[:cycles], "u": u[1 : cycles + 1], "v": run.v[:cycles].astype(float),
            "bank_b": np.arange(cycles) % 2 == 1}


def test_driven_ideal_model_follows_the_ideal_loop(tmp_path, taps):
    states = agree.state_check(loop_record(taps), model.ideal_parameters(), tmp_path / "driven")
    assert states["r1_state_rms"] < 1e-12
    assert states["r2_state_rms"] < 1e-12


@pytest.mark.parametrize("change", [{"r1_residual": 0.01}, {"r2_hold_error": 0.02}, {"r1_ci_b": 30.03}])
def test_driven_model_with_another_resonator_departs_from_the_loop(tmp_path, taps, change):
    states = agree.state_check(loop_record(taps), model.ideal_parameters() | change, tmp_path / "driven")
    assert max(states.values()) > 1e-4


def test_start_phase_adds_to_the_input_phase(tmp_path):
    folder, _, _ = ip_file(tmp_path, 3, 14)
    _, _, plain = agree.transistor_window(folder, VDD)
    _, _, shifted = agree.transistor_window(folder, VDD, start_phase=0.7)
    assert shifted - plain == pytest.approx(0.7, abs=1e-12)
