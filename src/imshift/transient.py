"""Transient settings of an ngspice run: first step, step cap, truncation-error controls and method."""
import math
from dataclasses import dataclass

METHODS = ("trap", "gear")


class TransientError(ValueError):
    """A transient setting that ngspice would refuse or read otherwise than meant."""


@dataclass(frozen=True)
class Transient:
    first_ps: float
    cap_ps: float = None      # None: the characteriser's cap by input slew and load
    trtol: float = None       # None: ngspice's default, 7
    chgtol: float = None      # None: ngspice's default, 1e-14 C
    method: str = None        # None: ngspice's default, trap

    def __post_init__(self):
        for name in ("first_ps", "cap_ps", "trtol", "chgtol"):
            value = getattr(self, name)
            if value is None and name != "first_ps":
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise TransientError(f"{name} = {value!r} is not a positive number")
        if self.method is not None and self.method not in METHODS:
            raise TransientError(f"method = {self.method!r} is not one of {', '.join(METHODS)}")

    def tran(self, stop, cap_ps=None):
        """The tran line to stop (an ngspice value such as 47n or $&t_stop); cap_ps stands in for a
        cap of None."""
        cap = self.cap_ps if self.cap_ps is not None else cap_ps
        if cap is None:
            raise TransientError("the setting has no step cap of its own, and none was given")
        return f"tran {self.first_ps:g}p {stop} 0 {cap:.3g}p"

    def option(self):
        """The .option line of the tolerances and method; empty at ngspice's defaults."""
        words = [f"{name}={getattr(self, name):g}" for name in ("trtol", "chgtol") if getattr(self, name) is not None]
        if self.method is not None:
            words.append(f"method={self.method}")
        return ".option " + " ".join(words) if words else ""

    def label(self):
        """Short name for tables and run folders, such as cap50_trtol1_chgtol1e-16."""
        parts = [f"cap{self.cap_ps:g}" if self.cap_ps is not None else "capbyload"]
        if self.first_ps != 1:
            parts.append(f"first{self.first_ps:g}")
        parts += [f"{name}{getattr(self, name):g}" for name in ("trtol", "chgtol") if getattr(self, name) is not None]
        if self.method is not None:
            parts.append(self.method)
        return "_".join(parts)

    def describe(self):
        """The setting in words, for deck comments and tables."""
        cap = f"{self.cap_ps:g} ps cap" if self.cap_ps is not None else "cap set by input slew and load"
        words = [f"{self.first_ps:g} ps first step", cap]
        words.append(f"trtol {self.trtol:g}" if self.trtol is not None else "default trtol")
        words.append(f"chgtol {self.chgtol:g}" if self.chgtol is not None else "default chgtol")
        if self.method is not None:
            words.append(f"{self.method} method")
        return ", ".join(words)
