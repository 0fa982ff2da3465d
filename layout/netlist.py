"""Read the transistors of a hand-written cell for the layout planners."""
import re

DEVICE = re.compile(r'(X\w+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\w+) w=(\S+) l=(\S+)')


def read_devices(path):
    """Return each device's drain, gate, source, model, width and length by name."""
    devices = {}
    for line in open(path):
        match = DEVICE.match(line)
        if match:
            name, d, g, s, b, model, w, l = match.groups()
            devices[name] = dict(d=d, g=g, s=s, model=model, w=float(w), l=float(l))
    return devices
