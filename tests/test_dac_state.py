import importlib.util
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

spec = importlib.util.spec_from_file_location("dac_state", os.path.join(ROOT, "benches", "dac_state.py"))
dac_state = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dac_state)


def operating_point():
    state = {f"xdut.{net}": 0.5 + index / 100 for index, net in enumerate(dac_state.BIAS_NETS)}
    state.update({
        "xdut.xgen.xbias.ncasb0": 1.25,
        "xdut.xcore.xa1.fold2": 0.26,
        "xdut.xgen.xab3.top2": 4.69,
        "m.xdut.xgen.xbias.xms1.msky130_fd_pr__pfet_g5v0d10v5#body": 1.97,
        "xdut.xcore.xswitches.vbh": 0.85,
        "xdut.xcore.xswitches.nd1_x1": 4.1,
        "xdut.xcore.gate3": 0.85,
        "xdut.xcore.gate_low": 0.0,
        "xdut.xcore.xarray.avss__label17xt3": 1e-4,
        "xdut.xcore.xa1x.fold2": 0.3,
        "xdut.xgen10.top2": 4.5,
        "code3_hv": 5.0,
        "avdd": 5.0,
    })
    return state


def test_nodesets_hold_the_bias_generator_and_the_amplifiers_only():
    chosen = dac_state.nodesets(operating_point())
    expected = {f"xdut.{net}" for net in dac_state.BIAS_NETS}
    expected |= {"xdut.xgen.xbias.ncasb0", "xdut.xcore.xa1.fold2", "xdut.xgen.xab3.top2"}
    assert set(chosen) == expected
    assert chosen["xdut.xgen.xbias.ncasb0"] == 1.25
    assert chosen["xdut.xcore.xa1.fold2"] == 0.26
    assert chosen["xdut.xcore.vx"] == pytest.approx(0.5 + dac_state.BIAS_NETS.index("xcore.vx") / 100)
    assert chosen["xdut.vb3"] == pytest.approx(0.5 + dac_state.BIAS_NETS.index("vb3") / 100)


def test_an_operating_point_without_a_bias_net_fails():
    state = operating_point()
    del state["xdut.vb3"]
    with pytest.raises(dac_state.SimulationError, match="vb3"):
        dac_state.nodesets(state)


def test_an_operating_point_without_the_cascode_loop_fails():
    state = operating_point()
    del state["xdut.xcore.gate_ma"]
    with pytest.raises(dac_state.SimulationError, match="gate_ma"):
        dac_state.nodesets(state)


def test_nodeset_cards_name_each_node_once():
    cards = dac_state.nodeset_cards({"xdut.xcore.xa1.fold2": 0.2647, "xdut.vb1": 0.8517663}).split("\n")
    assert cards == [".nodeset v(xdut.vb1) = 0.8517663", ".nodeset v(xdut.xcore.xa1.fold2) = 0.2647", ""]


def test_state_is_read_by_name(tmp_path):
    path = tmp_path / "state.txt"
    path.write_text(" avdd xdut.vb1 xdut.gate_low\n 5.0 8.517663e-01 0.0\n")
    assert dac_state.read_state(str(path)) == {"avdd": 5.0, "xdut.vb1": 0.8517663, "xdut.gate_low": 0.0}


@pytest.mark.parametrize("text", [
    " avdd xdut.vb1\n 5.0 0.85?\n",
    " avdd xdut.vb1\n 5.0 nan\n",
    " avdd xdut.vb1\n 5.0\n",
    " avdd xdut.vb1\n",
    "",
])
def test_a_garbled_state_fails(tmp_path, text):
    path = tmp_path / "state.txt"
    path.write_text(text)
    with pytest.raises(dac_state.SimulationError):
        dac_state.read_state(str(path))


def test_a_missing_state_fails(tmp_path):
    with pytest.raises(dac_state.SimulationError):
        dac_state.read_state(str(tmp_path / "state.txt"))


def test_a_deck_gets_the_supplied_files_after_its_title():
    deck = dac_state.with_cells(dac_state.STATE_DECK, "/h/header.spice", "/n/cells.spice").split("\n")
    assert deck[0].startswith("stim dac state")
    assert deck[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert not any("$ROOT" in line for line in deck)


def test_a_deck_without_the_line_to_replace_fails():
    with pytest.raises(dac_state.SimulationError):
        dac_state.with_cells(dac_state.STATE_DECK, "/h", "/n", ".param first_code = 0", ".param first_code = 1")


def test_a_failed_simulation_is_reported(tmp_path):
    deck = "failing deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"sweep at out 0.6 V did not run\"\n.endc\n.end\n"
    with pytest.raises(dac_state.SimulationError, match="did not run"):
        dac_state.run_deck(str(tmp_path), "failing.sp", deck, "failing deck")


def test_a_command_runs_one_process_in_its_own_core_and_the_rest_in_the_slots(tmp_path):
    import threading
    import time

    own = threading.Semaphore(1)
    order = []
    held = threading.Event()

    def run(name, hold):
        with dac_state.ngspice_slot(str(tmp_path), 1, own) as slot:
            order.append((name, "in", slot))
            held.set()
            time.sleep(hold)
            order.append((name, "out", slot))

    first = threading.Thread(target=run, args=("first", 0.6))
    first.start()
    held.wait()
    second = threading.Thread(target=run, args=("second", 0.6))
    second.start()
    time.sleep(0.2)
    third = threading.Thread(target=run, args=("third", 0))
    third.start()
    for thread in (first, second, third):
        thread.join(5)

    assert order[:2] == [("first", "in", "own"), ("second", "in", 0)]
    # the third waits until the own core or the slot is free
    third_in = next(index for index, event in enumerate(order) if event[:2] == ("third", "in"))
    first_out = order.index(("first", "out", "own"))
    second_out = order.index(("second", "out", 0))
    assert third_in > min(first_out, second_out)
    assert len(order) == 6


def test_no_slots_runs_one_process_at_a_time(tmp_path):
    import threading

    own = threading.Semaphore(1)
    with dac_state.ngspice_slot(str(tmp_path), 0, own) as slot:
        assert slot == "own"
        assert not own.acquire(blocking=False)
    assert own.acquire(blocking=False)
