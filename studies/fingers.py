import re

# one instance a drawn finger: the device's name, an underscore and the finger's number from 1
FINGER = re.compile(r"(\S+)_([1-9][0-9]*)")


class FingerError(Exception):
    pass


def split_name(instance):
    match = FINGER.fullmatch(instance)
    if not match:
        raise FingerError(f"{instance} is not the instance of one finger (NAME_1, NAME_2 and on)")
    return match.group(1), int(match.group(2))


# Instances given as (name, what they join) in netlist order, gathered into devices in the
# order of their first finger; returns each device's name with the names of its instances. The
# fingers of a device are numbered from 1 without a gap and join the same nets, model and
# parameters. SPICE names are not case-sensitive, so neither is the grouping.
def devices(instances):
    found = {}
    for name, joined in instances:
        device, finger = split_name(name)
        fingers = found.setdefault(device.upper(), (device, []))[1]
        if finger != len(fingers) + 1:
            raise FingerError(f"{name} follows {len(fingers)} fingers of {device}, "
                              f"not {finger - 1}")
        if fingers and joined != fingers[0][1]:
            raise FingerError(f"{name} joins {' '.join(joined)}, "
                              f"but {fingers[0][0]} joins {' '.join(fingers[0][1])}")
        fingers.append((name, joined))
    return {device: [name for name, _ in fingers] for device, fingers in found.values()}
