# ==============================================================================
# test_char_constraints.py   recovery and removal parts that need no simulation
# ==============================================================================

import pytest

from shareddiff.char import arcs, constraint_groups, constraints, decks, liberty

CELEM_RN = arcs.Behaviour(("A", "B", "RN"), {}, {"Q": "RN&((A&B) | (Q&(A|B)))"})
INPUTS   = ["A", "B", "RN"]
VDD      = 1.8
WIDTH    = constraints.WIDTH_NS
STEP     = constraints.RESOLUTION_PS / 1000


# ------------------------------------------------------------------------------
# Constraint vectors
# ------------------------------------------------------------------------------

def test_recovery_and_removal_vectors_are_read_apart_from_the_arcs(root):
    path = root / "tests" / "cases" / "char" / "celem2rn_1.arcs"
    found = arcs.read_constraints(path, INPUTS, ["Q"], CELEM_RN)
    assert [(vector.kind, vector.pin, vector.related_pin, vector.order) for vector in found] == [
        ("recovery", "RN", "A", ("RN", "A")), ("removal", "RN", "A", ("A", "RN")),
        ("recovery", "RN", "B", ("RN", "B")), ("removal", "RN", "B", ("B", "RN"))]
    assert found[0].start == {"A": 1, "B": 1, "RN": 0} and found[0].final == {"Q": 1} and found[1].final == {"Q": 0}
    assert len(arcs.read(path, INPUTS, ["Q"], CELEM_RN)) == 6


GARBLED_CONSTRAINTS = [
    # Finding R11: from A = 0, B = 1 both orders of RN and A rising end with Q = 1.
    ("recovery RN : A [A=R, B=1, RN=R, Q=R]",
     "the recovery vector has no race: both orders of RN rising and A rising end with Q=1, so the edges do not race"),
    ("recovery RN : A [A=F, B=1, RN=R, Q=0]",
     "the recovery vector has no race: RN rising then A falling leaves Q at 1, not 0"),
    ("removal RN : A [A=F, B=1, RN=R, Q=R]",
     "the removal vector has no race: A falling then RN rising leaves Q at 0, not 1"),
    ("recovery A : B [A=F, B=R, RN=1, Q=F]",
     "the recovery vector has no race: A=1, B=0, RN=1 does not force Q=1, so the race has no known start"),
    ("recovery RN : A [A=F, B=*, RN=R, Q=R]", "every other pin of a recovery vector is 0 or 1, not B=*"),
    ("removal RN : RN [A=F, B=1, RN=R, Q=0]", "RN : RN is not two inputs of the cell"),
    ("removal RN : A [A=F, B=1, RN=1, Q=0]", "RN and A race, so each is R or F"),
    ("setup RN : A [A=F, B=1, RN=R, Q=0]", "not a vector of the form"),
]


@pytest.mark.parametrize("vector,words", GARBLED_CONSTRAINTS)
def test_constraint_vector_without_a_race_is_refused_with_file_and_line(tmp_path, vector, words):
    path = tmp_path / "cell.arcs"
    path.write_text(f"A : Q [A=R, B=1, RN=1, Q=R]\n{vector}\n")
    with pytest.raises(arcs.ArcError) as error:
        arcs.read_constraints(path, INPUTS, ["Q"], CELEM_RN)
    assert f"{path}:2: {words}" in str(error.value)


def test_a_second_vector_of_one_constraint_is_refused(tmp_path):
    path = tmp_path / "cell.arcs"
    path.write_text("A : Q [A=R, B=1, RN=1, Q=R]\nremoval RN : A [A=F, B=1, RN=R, Q=0]\n"
                    "removal RN : A [A=F, B=1, RN=R, Q=0]\n")
    with pytest.raises(arcs.ArcError, match=f"{path}:3: a second removal vector of RN : A, after line 2"):
        arcs.read(path, INPUTS, ["Q"], CELEM_RN)


# ------------------------------------------------------------------------------
# Bisection on a synthetic edge
# ------------------------------------------------------------------------------

def edge_at(edge):
    return lambda value: value >= edge


def test_bisection_ends_within_one_resolution_above_the_edge():
    found = constraints.bisect(edge_at(0.0123), -WIDTH / 2, WIDTH / 2)
    assert 0.0123 <= found < 0.0123 + STEP


@pytest.mark.parametrize("edge,count", [
    (WIDTH / 2 - STEP / 4, 2 + constraints.STEPS),
    (WIDTH / 2 + STEP / 4, 3 + constraints.STEPS),
    (-WIDTH / 2 + STEP / 4, 2 + constraints.STEPS),
    (-WIDTH / 2 - STEP / 4, 3 + constraints.STEPS),
])
def test_edge_just_inside_and_just_past_the_seeded_bracket(edge, count):
    """Just past either end, the bracket moves one width, and the search takes one outcome more."""
    found, taken = constraints.search(edge_at(edge), 0.0)
    assert edge <= found < edge + STEP
    assert taken == count


@pytest.mark.parametrize("sign", [1, -1])
def test_edge_just_past_the_last_shift_is_refused(sign):
    reach = WIDTH / 2 + constraints.SHIFTS * WIDTH
    found, taken = constraints.search(edge_at(sign * (reach - STEP / 4)), 0.0)
    assert abs(found - sign * reach) < STEP and taken == 2 + constraints.SHIFTS + constraints.STEPS
    with pytest.raises(constraints.SearchError, match="no edge between the outcomes within"):
        constraints.search(edge_at(sign * (reach + STEP / 4)), 0.0)


@pytest.mark.parametrize("seeds", [(0.020, 0.140), (0.140, 0.020)])
def test_two_unequal_neighbouring_seeds_find_one_edge(seeds):
    """One seed is below the edge and one above it, taken in both orders."""
    edge = 0.0831
    found = [constraints.search(edge_at(edge), seed)[0] for seed in seeds]
    assert all(edge <= value < edge + STEP for value in found)


def test_outcome_that_falls_with_the_value_is_refused():
    with pytest.raises(constraints.SearchError, match="not monotonic"):
        constraints.search(lambda value: value < 0.001, 0.0)


def test_the_search_is_bounded_by_counts():
    assert all(isinstance(count, int) for count in (constraints.STEPS, constraints.SHIFTS, constraints.POINTS))
    assert constraints.WIDTH_NS == pytest.approx(2 ** constraints.STEPS * constraints.RESOLUTION_PS / 1000)


def test_each_point_is_seeded_from_its_left_neighbour_or_the_one_above():
    order = constraints.grid_order()
    assert [point for point, _ in order] == [(i, j) for i in range(3) for j in range(3)]
    assert dict(order) == {(0, 0): None, (0, 1): (0, 0), (0, 2): (0, 1), (1, 0): (0, 0), (1, 1): (1, 0),
                           (1, 2): (1, 1), (2, 0): (1, 0), (2, 1): (2, 0), (2, 2): (2, 1)}
    assert constraints.grid_order([(1, 1)]) == [((1, 1), None)]


# ------------------------------------------------------------------------------
# Outcome of one transient
# ------------------------------------------------------------------------------

def vector(kind):
    pins = {"recovery": (("A", "F"), ("B", "1"), ("RN", "R"), ("Q", "R")),
            "removal": (("A", "F"), ("B", "1"), ("RN", "R"), ("Q", "0"))}[kind]
    return arcs.Constraint(kind, "RN", "A", pins, 1, ("Q",))


def measures(top, bottom, tail_top, tail_bottom):
    return {"Q_top": top, "Q_bottom": bottom, "Q_tail_top": tail_top, "Q_tail_bottom": tail_bottom}


BAND   = VDD * constraints.SETTLED_PCT / 100
GLITCH = VDD * constraints.GLITCH_PCT / 100


@pytest.mark.parametrize("kind,figures,expected", [
    ("recovery", measures(VDD, 0.0, VDD, VDD - BAND + 0.01), True),
    ("recovery", measures(VDD, 0.0, BAND - 0.01, 0.0), False),
    ("removal", measures(GLITCH - 0.01, 0.0, BAND - 0.01, 0.0), True),
    ("removal", measures(GLITCH + 0.01, 0.0, BAND - 0.01, 0.0), False),
    ("removal", measures(VDD, 0.0, VDD, VDD - 0.01), False),
])
def test_outcome_reads_the_settled_level_and_the_glitch(kind, figures, expected):
    assert constraints.outcome(vector(kind), figures, VDD, "here") is expected


@pytest.mark.parametrize("kind", ["recovery", "removal"])
@pytest.mark.parametrize("tail", [(BAND + 0.01, 0.0), (VDD, VDD - BAND - 0.01), (0.9, 0.9)])
def test_an_output_that_never_settled_is_refused_not_read(kind, tail):
    with pytest.raises(constraints.SearchError, match="here: Q moves between .* so it never settled"):
        constraints.outcome(vector(kind), measures(VDD, 0.0, *tail), VDD, "here")


# ------------------------------------------------------------------------------
# ngspice output
# ------------------------------------------------------------------------------

CORNER = decks.Corner("tt", "tt", 1.8, 25.0, "x__tt_025C_1v80", "x.lib")
PRINTED = """Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
q_top               =  1.799e+00 at=  3.1e-09
q_bottom            =  1.2e-07 at=  1.0e-10
q_tail_top          =  1.799e+00 at=  7.0e-09
q_tail_bottom       =  1.798e+00 at=  6.1e-09
"""


def test_measures_are_read_by_name():
    found = constraints.parse(PRINTED.replace("q_", "Q_"), CORNER, ("Q",), "here")
    assert found["Q_tail_bottom"] == pytest.approx(1.798)


@pytest.mark.parametrize("change,words", [
    (("q_tail_top          =  1.799e+00 at=  7.0e-09\n", ""), "here: ngspice printed no Q_tail_top"),
    (("1.798e+00", "1.7.98"), "here: ngspice printed a figure that is no number"),
    (("TEMP = 25.000000", "TEMP = 27.000000"), r"here: ngspice ran at \[27.0\] C, not 25 C"),
    (("q_bottom", "doAnalyses: TRAN:  Timestep too small\nq_bottom"), "here: ngspice: doAnalyses"),
    ((PRINTED, ""), r"here: ngspice ran at \[\] C"),
])
def test_missing_or_garbled_output_fails(change, words):
    text = PRINTED.replace("q_", "Q_").replace(change[0].replace("q_", "Q_"), change[1])
    with pytest.raises(decks.CharError, match=words):
        constraints.parse(text, CORNER, ("Q",), "here")


def test_race_places_both_crossings_on_one_time_line():
    race = constraints.Race(vector("recovery"), 0.05, 0.0353, 1.5)
    starts, ramps = race.starts, race.ramps
    crossing = {pin: starts[pin] + ramps[pin] / 2 for pin in starts}
    assert crossing["A"] - crossing["RN"] == pytest.approx(0.05)
    assert min(starts.values()) == pytest.approx(decks.START_NS)
    assert race.stop == pytest.approx(starts["RN"] + ramps["RN"] + decks.SETTLE_NS)


# ------------------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------------------

def test_recovery_against_a_falling_pin_is_written_as_recovery_falling(root):
    path = root / "tests" / "cases" / "char" / "celem2rn_1.arcs"
    vectors = arcs.read_constraints(path, INPUTS, ["Q"], CELEM_RN)
    found = {(vector.kind, vector.pin, vector.related_pin): {(i, j): 0.01 * (3 * i + j) + 0.1 * number
                                                            for i in range(3) for j in range(3)}
             for number, vector in enumerate(vectors)}
    groups = constraint_groups(vectors, found)
    assert [(group["timing_type"], group["table"], group["related_pin"]) for group in groups] == [
        ("recovery_falling", "rise_constraint", "A"), ("removal_falling", "rise_constraint", "A"),
        ("recovery_falling", "rise_constraint", "B"), ("removal_falling", "rise_constraint", "B")]
    view = liberty.CellView("celem2rn_1", 10.0, ["VGND", "VPWR"], constraints=groups,
                            pins={"RN": {"direction": "input", "capacitance": 0.001, "rise_capacitance": 0.001,
                                         "fall_capacitance": 0.001}})
    library = liberty.parse(liberty.write(CORNER, [view]))
    timing = library.one("cell", "celem2rn_1").one("pin", "RN").all("timing")
    assert [(group.attributes["related_pin"], group.attributes["timing_type"]) for group in timing] == [
        ("A", "recovery_falling"), ("A", "removal_falling"), ("B", "recovery_falling"), ("B", "removal_falling")]
    table = timing[3].one("rise_constraint")
    assert liberty.grid(table) == (list(constraints.SLEWS), list(constraints.SLEWS))
    assert liberty.values(table)[2][1] == pytest.approx(0.37)
    template = library.one("lu_table_template", "constraint_3x3")
    assert template.attributes["variable_1"] == "related_pin_transition"


def test_a_library_without_constraints_has_no_constraint_template():
    text = liberty.write(CORNER, [liberty.CellView("inv_1", 1.0, ["VGND", "VPWR"])])
    assert "constraint_3x3" not in text
