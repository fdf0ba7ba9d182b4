# ----------------------------------------------------------------------------
# test_devices.py    device set and bar multipliers of classd_bias
# ----------------------------------------------------------------------------
import pytest

from coabias.blocks import classd_bias
from coabias.checks.devices import DeviceError, foreign, instances, multiplied_bars

BAR = "XR{tag} a b VSS sky130_fd_pr__res_high_po_0p69 l=20{extra}"
NFET = "XM{tag} d g s VSS sky130_fd_pr__nfet_01v8_lvt w=2 l={length}"


# the block as written

def test_block_bars_carry_no_multiplier():
    assert multiplied_bars(classd_bias.schematic()) == []


def test_block_uses_its_device_set_only():
    assert foreign(classd_bias.schematic()) == []


def test_block_has_its_one_mim_capacitor():
    models = [instance.model for instance in instances(classd_bias.schematic())]
    assert models.count("cap_mim_m3_1") == 1


# the bar scan against written lines

@pytest.mark.parametrize("extra, caught", [("", False), (" m=1", False), (" mult=1", False), (" m=2", True),
                                           (" mult=2", True), (" M=3", True), (" m=1 mult=2", True)])
def test_bar_multiplier(extra, caught):
    netlist = "\n".join([BAR.format(tag=0, extra=""), BAR.format(tag=1, extra=extra)])
    assert multiplied_bars(netlist) == (["XR1"] if caught else [])


def test_multiplier_on_a_transistor_is_not_a_bar():
    assert multiplied_bars(NFET.format(tag=0, length=0.35) + " m=4") == []


def test_planted_bar_in_the_block_is_caught():
    netlist = classd_bias.schematic().replace("sky130_fd_pr__res_high_po_5p73 l=1.0",
                                              "sky130_fd_pr__res_high_po_5p73 l=1.0 m=2", 1)
    assert multiplied_bars(netlist) == ["XRQ0"]


# the device set against written lines

@pytest.mark.parametrize("length, caught", [(0.35, False), (0.34, True), (1, False)])
def test_least_length(length, caught):
    assert bool(foreign(NFET.format(tag=0, length=length))) is caught


@pytest.mark.parametrize("model", ["pfet_01v8", "nfet_01v8", "res_xhigh_po_0p69", "cap_mim_m3_2"])
def test_model_outside_the_set(model):
    line = f"XC0 a b VDD VDD sky130_fd_pr__{model} w=10 l=10"
    assert foreign(line) == [f"XC0: {model}"]


def test_second_mim_is_caught():
    mim = "XCC{tag} a b sky130_fd_pr__cap_mim_m3_1 w=32 l=32"
    assert foreign(mim.format(tag=0)) == []
    assert foreign("\n".join(mim.format(tag=tag) for tag in range(2))) == ["XCC1: a second MIM capacitor"]


# lines that cannot be read

@pytest.mark.parametrize("line, message", [
    ("XR0 a b VSS sky130_fd_pr__res_high_po_0p69 l=20 m=two", "not a number"),
    ("XR0 a b VSS sky130_fd_pr__res_high_po_0p69 l=20 stray", "not a parameter"),
    ("XR0 a sky130_fd_pr__res_high_po_0p69 sky130_fd_pr__res_high_po_0p69 l=20", "2 kit models"),
])
def test_garbled_line_fails(line, message):
    with pytest.raises(DeviceError, match=message):
        multiplied_bars(line)
