"""The cells, figures and files of the study, and its error."""
from pathlib import Path

from .. import build, config

KITREF = Path("signoff/kitref.toml")
CONFIG = config.CONFIG
SIGNOFF = Path("build/signoff/imshift")
GDS = Path("build/gds")
OUT = Path("build/study")
PAGE = Path("doc/study.rst")
PLOT = Path("doc/study/delay_energy.png")
KIT_CELL = "sg13g2_LevelUp"

# our converters, each with its two decks from benches/converters.toml; the kit cell runs on the
# standard converter's decks
TOPOLOGIES = ("imshift_std", "imshift_dvf4", "imshift_pass", "imshift_halflatch")
KIT_DECKS = "imshift_std"
# every converter of the library, for the corners table
LIBRARY = ("imshift_std", "imshift_dvf4", "imshift_pass", "imshift_halflatch", "imshift_dvf4en", "imshift_lclatch",
           "imshift_down")
# the paper's bare DVF4 core, a study circuit (finding R6): the DVF4 decks, with the driver on A
CORE = build.dvf4.CORE.NAME
CORE_DECKS = "imshift_dvf4"
# imshift_dvf4en, the enable cell beside the converter it is built on, from signoff's figures
ENABLE = "imshift_dvf4en"
ENABLE_BASE = "imshift_dvf4"
ENABLE_FIGURES = ("rise_ps", "fall_ps", "pdp_aj", "static_max_na", "static_a0_na", "static_a1_na",
                  "static_off_na", "x_off_mv", "vddl_min_mv")
# the supply sweep needs only delay and energy, so it runs the paper's bench alone
PLOT_VDD = (0.9, 1.0, 1.1, 1.2, 1.3)
PLOT_KIND = "pdp"

# the level-down shifter beside the kit's sg13g2_LevelDown, on the down decks
DOWN = "imshift_down"
DOWN_KIT = "sg13g2_LevelDown"
# The kit cell's vss and iovss both tap the substrate, which signoff's match refuses as two ports on
# one net, so the study extracts it inside a wrapper of its own that ties them.
DOWN_WRAPPER = "study_LevelDown"
DOWN_JOINED = {"iovss": "vss"}
# The kit cell holds its own secondary protection (an rppd and two diodes) before padres. The second
# kit row drops them and drives padres, where our slice sits behind the pad's protection.
DOWN_PADRES = "sg13g2_LevelDown_padres"
DOWN_FIGURES = ("rise_ps", "fall_ps", "delay_ps", "energy_fj", "static_a0_na", "static_a1_na", "reverse_na",
                "vdd_min_mv", "pdp_aj")

FIGURES = ("rise_ps", "fall_ps", "delay_ps", "energy_fj", "static_a0_na", "static_a1_na", "reverse_na",
           "vddl_min_mv", "pdp_aj")


class StudyError(RuntimeError):
    """An input of the study is missing or unreadable, or a run failed."""
