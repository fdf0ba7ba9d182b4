# ----------------------------------------------------------------------------
# devices.py    device set and bar multipliers of a block schematic
# ----------------------------------------------------------------------------
import re
from dataclasses import dataclass

KIT_PREFIX = "sky130_fd_pr__"
MOS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
RESISTOR = re.compile(r"^res_high_po_\d+p\d+$")
CAPACITOR = "cap_mim_m3_1"
LEAST_L = 0.35
PARAMETER = re.compile(r"^([A-Za-z_]\w*)=(\S+)$")


class DeviceError(ValueError):
    """A schematic line that the device check cannot read."""


@dataclass(frozen=True)
class Instance:
    name: str
    model: str
    parameters: dict


def instances(netlist):
    """Every kit device instance of the netlist, with its model and its parameters as text."""
    found = []
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        models = [index for index, word in enumerate(words) if word.startswith(KIT_PREFIX)]
        if not models:
            continue
        if len(models) != 1:
            raise DeviceError(f"line {number}: {len(models)} kit models on one instance")
        parameters = {}
        for word in words[models[0] + 1:]:
            match = PARAMETER.match(word)
            if not match:
                raise DeviceError(f"line {number}: {word!r} is not a parameter")
            parameters[match.group(1).lower()] = match.group(2)
        found.append(Instance(words[0], words[models[0]][len(KIT_PREFIX):], parameters))
    return found


def number(instance, key, default):
    text = instance.parameters.get(key, default)
    try:
        return float(text)
    except ValueError:
        raise DeviceError(f"{instance.name}: {key}={text} is not a number") from None


def foreign(netlist):
    """Instances outside the block's device set: MOS other than the two low-Vt flavours or
    shorter than LEAST_L, resistors other than res_high_po, and every MIM capacitor after the
    first."""
    outside = []
    mims = 0
    for instance in instances(netlist):
        if instance.model in MOS:
            if number(instance, "l", "nan") < LEAST_L or "l" not in instance.parameters:
                outside.append(f"{instance.name}: L = {instance.parameters.get('l')} um")
        elif RESISTOR.match(instance.model):
            continue
        elif instance.model == CAPACITOR:
            mims += 1
            if mims > 1:
                outside.append(f"{instance.name}: a second MIM capacitor")
        else:
            outside.append(f"{instance.name}: {instance.model}")
    return outside


def multiplied_bars(netlist):
    """res_high_po instances whose m or mult is other than 1; the kit's model ignores both, so
    every bar must be its own line."""
    return [instance.name for instance in instances(netlist)
            if RESISTOR.match(instance.model)
            and any(number(instance, key, "1") != 1 for key in ("m", "mult"))]
