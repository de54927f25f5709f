"""The kit's model sections for the three corners, as the sign-off runs them."""

import os

CORNERS = {
    "tt": {"process": "tt", "vdd": 1.2, "temp": 27, "res": "typ", "cap": "typ"},
    "ss_cold": {"process": "ss", "vdd": 1.08, "temp": -20, "res": "wcs", "cap": "wcs"},
    "ff_hot": {"process": "ff", "vdd": 1.32, "temp": 85, "res": "bcs", "cap": "bcs"},
}
SHORT = {"tt": "tt", "ss": "ss_cold", "ff": "ff_hot"}


def header(name, options="method=gear reltol=1e-4"):
    corner = CORNERS[name]
    models = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models")
    process = corner["process"]
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['res']}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".option seed=1 {options}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi")
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    return "set num_threads=1\nset ng_nomodcheck\n" + "".join(f"osdi {osdi}/{name}\n" for name in names)
