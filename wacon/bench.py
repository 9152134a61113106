"""What the project's command benches share: the run's settings and the bench-side circuit."""

import os
from pathlib import Path

REFERENCE_OHMS = 50


class Run:
    """The corner, sample and files that signoff hands a command bench."""

    def __init__(self, environ=os.environ):
        try:
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vrefp = float(environ["SIGNOFF_VREFP"])
            self.vrefn = float(environ["SIGNOFF_VREFN"])
            self.vcm = float(environ["SIGNOFF_VCM"])
            self.fclk = float(environ["SIGNOFF_FCLK"])
        except KeyError as missing:
            raise SystemExit(f"not run by signoff: {missing.args[0]} is not set")
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.root = Path.cwd()
        # decks that several benches write alike at one corner and sample run once (ngspice.run)
        self.cache = self.root / "build" / "spice-cache"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SystemExit(f"missing {path}")

    def includes(self, *blocks):
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        return lines + [f'.include "{self.root / "blocks" / block}.spice"' for block in blocks]


def supplies(ramp=None):
    """Supply, references and common mode. With ramp (seconds) everything rises from zero."""
    def level(name):
        return f"pwl(0 0 {ramp:g} {{{name}}})" if ramp else f"{{{name}}}"

    return [
        f"vdda vdda 0 {level('vdd')}",
        f"vddd vddd 0 {level('vdd')}",
        f"vrefp vrefp_source 0 {level('vrefp')}",
        f"rrefp vrefp_source vrefp {REFERENCE_OHMS}",
        f"vrefn vrefn_source 0 {level('vrefn')}",
        f"rrefn vrefn_source vrefn {REFERENCE_OHMS}",
        f"vvcm vcm_source 0 {level('vcm')}",
        f"rvcm vcm_source vcm {REFERENCE_OHMS}",
    ]
