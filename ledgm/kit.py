"""Process kits that ledgm can design in, and the files it takes from them."""

import os
from pathlib import Path

# kit name used in sizes and signoff files -> variant folder under PDK_ROOT
VARIANTS = {"sky130": "sky130A"}


class KitError(Exception):
    pass


class Kit:
    def __init__(self, name="sky130"):
        if name not in VARIANTS:
            raise KitError(f"kit {name!r} is not on this machine; ledgm knows {', '.join(sorted(VARIANTS))}")
        pdk_root = os.environ.get("PDK_ROOT", "")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set, so the kit's files can't be found")
        self.name = name
        self.root = Path(pdk_root) / VARIANTS[name]
        if not self.root.is_dir():
            raise KitError(f"kit {name!r}: {self.root} does not exist")

    def _file(self, relative):
        path = self.root / relative
        if not path.exists():
            raise KitError(f"kit {self.name!r} has no {relative} under {self.root}")
        return path

    @property
    def models(self):
        # the combined library loads several times faster than libs.tech/ngspice
        return self._file("libs.tech/combined/sky130.lib.spice")

    @property
    def xschemrc(self):
        return self._file("libs.tech/xschem/xschemrc")

    @property
    def xschem_symbols(self):
        return self._file("libs.tech/xschem")

    @property
    def magicrc(self):
        return self._file("libs.tech/magic/sky130A.magicrc")
