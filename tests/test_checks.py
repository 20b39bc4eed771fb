import pytest

from imshift import build, checks, draw, tech


def canvas():
    layout = draw.new_layout()
    return draw.Canvas(layout, layout.create_cell("top"))


def ptap(target, x):
    target.box("Activ", x, 0, x + 0.4, 0.4)
    target.box("pSD", x - 0.03, -0.03, x + 0.43, 0.43)
    target.box("Cont", x + 0.12, 0.12, x + 0.28, 0.28)


def ntap(target, x):
    target.box("Activ", x, 0, x + 0.4, 0.4)
    target.box("Cont", x + 0.12, 0.12, x + 0.28, 0.28)


def nplus(target, x):
    target.box("Activ", x, 0, x + 1.0, 0.4)


def pplus(target, x):
    target.box("Activ", x, 0, x + 1.0, 0.4)
    target.box("pSD", x - 0.18, -0.18, x + 1.18, 0.58)


def judge(target):
    return checks.tie_distance(target.layout, target.cell)


@pytest.mark.parametrize("gap, faults", [(20.0, 0), (20.01, 1)])
def test_substrate_tie_distance(gap, faults):
    # the far end of the N+ diffusion is gap um from the tie's edge
    target = canvas()
    ptap(target, 0)
    nplus(target, tech.snap(0.4 + gap - 1.0))
    problems = judge(target)
    assert len(problems) == faults
    assert all(problem.startswith("LU.b") for problem in problems)


@pytest.mark.parametrize("gap, faults", [(20.0, 0), (20.01, 1)])
def test_nwell_tie_distance(gap, faults):
    target = canvas()
    target.box("NWell", -1, -1, 30, 1.4)
    ntap(target, 0)
    pplus(target, tech.snap(0.4 + gap - 1.0))
    problems = judge(target)
    assert len(problems) == faults
    assert all(problem.startswith("LU.a") for problem in problems)


@pytest.mark.parametrize("near_first", [True, False])
def test_nearer_tie_counts_in_either_order(near_first):
    target = canvas()
    near, far = (0.0, 60.0) if near_first else (60.0, 0.0)
    ptap(target, near)
    ptap(target, far)
    nplus(target, near + 5.0 if near_first else near - 5.0)
    assert judge(target) == []


def test_tie_in_another_nwell_does_not_count():
    target = canvas()
    target.box("NWell", -1, -1, 3, 1.4)
    ntap(target, 0)
    target.box("NWell", 5, -1, 10, 1.4)
    pplus(target, 6.0)
    problems = judge(target)
    assert len(problems) == 1 and "has no tie" in problems[0]


def test_uncontacted_tie_does_not_count():
    target = canvas()
    target.box("Activ", 0, 0, 0.4, 0.4)
    target.box("pSD", -0.03, -0.03, 0.43, 0.43)
    nplus(target, 2.0)
    assert len(judge(target)) == 1


def test_empty_layout_cannot_be_judged():
    with pytest.raises(checks.CheckError, match="no Activ"):
        judge(canvas())


@pytest.mark.parametrize("name", list(build.CELLS))
def test_slices_meet_latch_up_distance(name):
    layout, cell = build.layout_of(name)
    assert checks.tie_distance(layout, cell) == []
