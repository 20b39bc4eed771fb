"""Latch-up tie distance of a drawn slice (LU.a, LU.b)."""
import klayout.db as db

from . import tech


class CheckError(RuntimeError):
    """The check cannot judge this layout."""


def _region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))).merged()


def _um(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) to ({box.right * dbu:.3f}, {box.top * dbu:.3f})"


def tie_distance(layout, cell, limit_nwell=tech.LU_A, limit_substrate=tech.LU_B):
    """Diffusion farther than the limit from a contacted tie of its own well.

    Returns a list of messages, one per offending diffusion; an empty list passes."""
    activ = _region(layout, cell, "Activ")
    if activ.is_empty():
        raise CheckError(f"{cell.name} has no Activ, so there is nothing to judge")
    contacts = _region(layout, cell, "Cont")
    pplus = activ & _region(layout, cell, "pSD")
    nplus = activ - pplus
    nwell = _region(layout, cell, "NWell")
    dbu = layout.dbu

    # ties are contacted diffusion of the well's own doping
    ntaps = (nplus & nwell).interacting(contacts)
    ptaps = (pplus - nwell).interacting(contacts)

    problems = []
    substrate_devices = nplus - nwell - ptaps
    reach = ptaps.sized(round(limit_substrate / dbu))
    for piece in (substrate_devices - reach).each():
        problems.append(f"LU.b: N+ Activ at {_um(piece.bbox(), dbu)} is over {limit_substrate} um "
                        f"from a substrate tie")

    for well in nwell.each():
        island = db.Region(well)
        devices = (pplus & island)
        ties = ntaps & island
        if devices.is_empty():
            continue
        if ties.is_empty():
            problems.append(f"LU.a: NWell at {_um(well.bbox(), dbu)} holds P+ Activ and has no tie")
            continue
        for piece in (devices - ties.sized(round(limit_nwell / dbu))).each():
            problems.append(f"LU.a: P+ Activ at {_um(piece.bbox(), dbu)} is over {limit_nwell} um "
                            f"from a tie of its NWell")
    return problems
