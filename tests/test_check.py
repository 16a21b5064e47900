import itertools
import random

import pytest
from ortools.sat.python import cp_model

from detrak.solve.check import CheckError, recording, report, rule_of, values_of, violations


def booleans(model, count):
    return [model.NewBoolVar(f"b{index}") for index in range(count)]


def broken(model, assignment):
    return violations(model, values_of(model, assignment))


def only(model, build):
    """A model of three Booleans and x in [-3, 5] holding the one constraint build adds."""
    a, b, c = booleans(model, 3)
    x = model.NewIntVar(-3, 5, "x")
    build(a, b, c, x)
    return a, b, c, x


# values and domains

def test_satisfied_model_has_no_violations():
    model = cp_model.CpModel()
    a, b, c = booleans(model, 3)
    x = model.NewIntVar(0, 4, "x")
    model.Add(a + b + c == x)
    model.AddImplication(a, b)
    model.AddExactlyOne([b, c])
    model.AddMaxEquality(x, [a, 2 * b])
    assert broken(model, {a: 1, b: 1, c: 0, x: 2}) == []


def test_missing_variable_is_named():
    model = cp_model.CpModel()
    a, b, c = booleans(model, 3)
    model.AddBoolOr([a, b, c])
    with pytest.raises(CheckError, match="1 variables without a value: b1"):
        values_of(model, {a: 1, c: 0})


def test_value_outside_domain_fails():
    model = cp_model.CpModel()
    y = model.NewIntVarFromDomain(cp_model.Domain.FromIntervals([[0, 2], [5, 7]]), "y")
    assert values_of(model, {y: 5}) == [5]
    with pytest.raises(CheckError, match="y=3 outside \\[0, 2\\] or \\[5, 7\\]"):
        values_of(model, {y: 3})


def test_constant_made_by_ortools_must_be_given():
    model = cp_model.CpModel()
    (a,) = booleans(model, 1)
    model.AddBoolOr([a, True])
    with pytest.raises(CheckError, match="1 variables without a value: #1"):
        values_of(model, {a: 0})
    assert broken(model, {a: 0, model.GetIntVarFromProtoIndex(1): 1}) == []


def test_negated_literal_is_no_key():
    model = cp_model.CpModel()
    (a,) = booleans(model, 1)
    with pytest.raises(CheckError, match="not a variable"):
        values_of(model, {a.Not(): 1})


def test_variable_of_another_model_fails():
    model, other = cp_model.CpModel(), cp_model.CpModel()
    booleans(model, 1)
    (stray,) = booleans(other, 1)
    with pytest.raises(CheckError, match="another model"):
        values_of(model, {stray: 0})


# one case each side of every supported type

@pytest.mark.parametrize("build, holding, failing", [
    (lambda m, a, b, c, x: m.AddBoolOr([a, b, c]), (0, 0, 1, 0), (0, 0, 0, 0)),
    (lambda m, a, b, c, x: m.AddBoolAnd([a, b, c]), (1, 1, 1, 0), (1, 1, 0, 0)),
    (lambda m, a, b, c, x: m.AddAtMostOne([a, b, c]), (0, 1, 0, 0), (0, 1, 1, 0)),
    (lambda m, a, b, c, x: m.AddExactlyOne([a, b, c]), (1, 0, 0, 0), (0, 0, 0, 0)),
    (lambda m, a, b, c, x: m.AddExactlyOne([a, b, c]), (1, 0, 0, 0), (1, 0, 1, 0)),
    (lambda m, a, b, c, x: m.AddBoolXOr([a, b, c]), (1, 1, 1, 0), (1, 1, 0, 0)),
    (lambda m, a, b, c, x: m.AddImplication(a, b), (1, 1, 0, 0), (1, 0, 0, 0)),
    (lambda m, a, b, c, x: m.Add(a == 0), (0, 1, 1, 0), (1, 0, 0, 0)),
    (lambda m, a, b, c, x: m.Add(a + b + c == x), (1, 1, 0, 2), (1, 1, 0, 3)),
    (lambda m, a, b, c, x: m.AddMaxEquality(x, [a, 2 * b - 1, c + 3]), (1, 1, 0, 3), (1, 1, 0, 2)),
    (lambda m, a, b, c, x: m.AddMinEquality(x, [3 * a, b - 2]), (1, 0, 0, -2), (1, 0, 0, 0)),
])
def test_each_type(build, holding, failing):
    model = cp_model.CpModel()
    variables = only(model, lambda *v: build(model, *v))
    assert broken(model, dict(zip(variables, holding))) == []
    assert broken(model, dict(zip(variables, failing))) == [0]


@pytest.mark.parametrize("x, fails", [(-2, True), (-1, False), (1, False), (2, True), (3, True), (4, False),
                                      (5, True)])
def test_linear_domain_ends(x, fails):
    model = cp_model.CpModel()
    variable = model.NewIntVar(-3, 5, "x")
    model.AddLinearExpressionInDomain(2 * variable + 1, cp_model.Domain.FromIntervals([[-1, 3], [9, 9]]))
    assert broken(model, {variable: x}) == ([0] if fails else [])


def test_one_sided_linear_ends():
    model = cp_model.CpModel()
    a, b, c = booleans(model, 3)
    model.Add(a + b + c <= 2)
    model.Add(a - 2 * b >= 0)
    assert broken(model, {a: 1, b: 0, c: 1}) == []
    assert broken(model, {a: 1, b: 1, c: 1}) == [0, 1]


def test_empty_bool_or_always_fails():
    model = cp_model.CpModel()
    (a,) = booleans(model, 1)
    model.AddBoolOr([])
    assert broken(model, {a: 1}) == [0]


# enforcement and negated literals

def test_enforcement_gates_the_body():
    model = cp_model.CpModel()
    a, b, c = booleans(model, 3)
    model.AddBoolAnd([a, b]).OnlyEnforceIf(c)
    assert broken(model, {a: 0, b: 1, c: 0}) == []
    assert broken(model, {a: 0, b: 1, c: 1}) == [0]


def test_negated_enforcement():
    model = cp_model.CpModel()
    a, b, c = booleans(model, 3)
    x = model.NewIntVar(0, 3, "x")
    model.Add(a + b + x == 2).OnlyEnforceIf([c.Not(), a])
    assert broken(model, {a: 1, b: 1, c: 1, x: 3}) == []
    assert broken(model, {a: 0, b: 1, c: 0, x: 3}) == []
    assert broken(model, {a: 1, b: 1, c: 0, x: 3}) == [0]
    assert broken(model, {a: 1, b: 1, c: 0, x: 0}) == []


def test_negated_literals_in_bool_or():
    model = cp_model.CpModel()
    a, b = booleans(model, 2)
    model.AddBoolOr([a.Not(), b])
    assert broken(model, {a: 0, b: 0}) == []
    assert broken(model, {a: 1, b: 1}) == []
    assert broken(model, {a: 1, b: 0}) == [0]


def test_enforced_lin_max():
    model = cp_model.CpModel()
    a, b = booleans(model, 2)
    x = model.NewIntVar(0, 3, "x")
    model.AddMaxEquality(x, [a, 2 * b]).OnlyEnforceIf(a.Not())
    assert broken(model, {a: 1, b: 0, x: 3}) == []
    assert broken(model, {a: 0, b: 0, x: 3}) == [0]


# what cannot be checked

@pytest.mark.parametrize("build, kind", [
    (lambda m, x, y: m.AddAllDifferent([x, y]), "all_diff"),
    (lambda m, x, y: m.AddElement(x, [1, 2, 3], y), "element"),
    (lambda m, x, y: m.AddMultiplicationEquality(x, [y, y]), "int_prod"),
    (lambda m, x, y: m.NewIntervalVar(x, 1, y, "span"), "interval"),
])
def test_unsupported_type_raises(build, kind):
    model = cp_model.CpModel()
    x, y = model.NewIntVar(0, 3, "x"), model.NewIntVar(0, 3, "y")
    build(model, x, y)
    values = values_of(model, {x: 1, y: 2})
    with pytest.raises(CheckError, match=f"a {kind} constraint"):
        violations(model, values)


def test_unsupported_type_raises_when_not_enforced():
    model = cp_model.CpModel()
    (a,) = booleans(model, 1)
    x, y = model.NewIntVar(0, 3, "x"), model.NewIntVar(0, 3, "y")
    model.AddAllDifferent([x, y]).OnlyEnforceIf(a)
    with pytest.raises(CheckError, match="all_diff"):
        broken(model, {a: 0, x: 1, y: 1})


def test_negated_variable_in_linear_is_rejected():
    model = cp_model.CpModel()
    x = model.NewIntVar(0, 3, "x")
    model.Add(x <= 2)
    model.Proto().constraints[0].linear.vars[0] = -1
    with pytest.raises(CheckError, match="Invalid negated variable"):
        broken(model, {x: 1})


def test_short_values_fail():
    model = cp_model.CpModel()
    booleans(model, 2)
    with pytest.raises(CheckError, match="1 values for 2 variables"):
        violations(model, [0])


# rules

def test_report_names_the_rule():
    model = cp_model.CpModel()
    a, b, c = booleans(model, 3)
    ranges = {}
    with recording(model, ranges, "pad_spacing"):
        model.AddBoolOr([a.Not(), b.Not()])
        model.AddImplication(a, c)
    model.AddExactlyOne([a, b, c])
    with recording(model, ranges, "pad_spacing"):
        model.Add(a + b <= 1).OnlyEnforceIf(c.Not())
    assert ranges == {"pad_spacing": [(0, 2), (3, 4)]}
    assert [rule_of(index, ranges) for index in range(5)] == ["pad_spacing", "pad_spacing", None,
                                                            "pad_spacing", None]

    values = values_of(model, {a: 1, b: 1, c: 0})
    assert report(model, values, ranges) == [
        ("pad_spacing", 0, "bool_or(not(b0=1), not(b1=1))"),
        ("pad_spacing", 1, "bool_and(b2=0) if b0=1"),
        ("unnamed", 2, "exactly_one(b0=1, b1=1, b2=0)"),
        ("pad_spacing", 3, "linear b0=1 + b1=1 = 2 not in [-inf, 1] if not(b2=0)"),
    ]
    assert report(model, values_of(model, {a: 0, b: 1, c: 0}), ranges) == []


def test_nested_recording_names_the_inner_rule():
    model = cp_model.CpModel()
    a, b = booleans(model, 2)
    ranges = {}
    with recording(model, ranges, "routing"):
        model.AddBoolOr([a, b])
        with recording(model, ranges, "met1_area"):
            model.AddImplication(a, b)
    assert rule_of(0, ranges) == "routing"
    assert rule_of(1, ranges) == "met1_area"


def test_report_text_of_lin_max_and_long_lists():
    model = cp_model.CpModel()
    literals = booleans(model, 12)
    x = model.NewIntVar(0, 3, "x")
    model.AddMaxEquality(x, [literals[0], 2 * literals[1] - 1])
    model.AddAtMostOne(literals)
    assignment = {literal: 0 for literal in literals} | {literals[4]: 1, literals[9]: 1, x: 2}
    assert [text for _, _, text in report(model, values_of(model, assignment), {})] == [
        "lin_max x=2 == max(b0=0, 2*b1=0 - 1)",
        "at_most_one of 12 literals, true: b4=1, b9=1",
    ]


# agreement with CP-SAT

def random_model(seed):
    chooser = random.Random(seed)
    model = cp_model.CpModel()
    literals = booleans(model, 6)
    integers = [model.NewIntVar(-1, 2, "i0"),
                model.NewIntVarFromDomain(cp_model.Domain.FromValues([0, 1, 3]), "i1")]

    def literal():
        chosen = chooser.choice(literals)
        return chosen.Not() if chooser.random() < 0.4 else chosen

    for _ in range(chooser.randint(3, 6)):
        kind = chooser.choice(["bool_or", "bool_and", "at_most_one", "exactly_one", "bool_xor", "linear",
                               "lin_max"])
        some = [literal() for _ in range(chooser.randint(1, 4))]
        if kind == "bool_or":
            constraint = model.AddBoolOr(some)
        elif kind == "bool_and":
            constraint = model.AddBoolAnd(some)
        elif kind == "at_most_one":
            constraint = model.AddAtMostOne(some)
        elif kind == "exactly_one":
            constraint = model.AddExactlyOne(some)
        elif kind == "bool_xor":
            constraint = model.AddBoolXOr(some)
        elif kind == "linear":
            chosen = chooser.sample(literals + integers, chooser.randint(1, 4))
            expression = sum(chooser.choice([-2, -1, 1, 2, 3]) * variable for variable in chosen)
            low = chooser.randint(-4, 3)
            intervals = [[low, low + chooser.randint(0, 2)]]
            if chooser.random() < 0.5:
                intervals.append([low + 4, low + 4 + chooser.randint(0, 1)])
            domain = cp_model.Domain.FromIntervals(intervals)
            constraint = model.AddLinearExpressionInDomain(expression, domain)
        else:
            exprs = [chooser.choice([-1, 1, 2]) * chooser.choice(literals + integers) + chooser.randint(-1, 1)
                     for _ in range(chooser.randint(1, 3))]
            constraint = model.AddMaxEquality(chooser.choice(integers), exprs)
        if chooser.random() < 0.4:
            constraint.OnlyEnforceIf([literal() for _ in range(chooser.randint(1, 2))])
    return model


def agreement(model):
    """(assignments CP-SAT accepts, assignments in all); fails on the first disagreement."""
    proto = model.Proto()
    choices = []
    for variable in proto.variables:
        bounds = list(variable.domain)
        choices.append([v for low, high in zip(bounds[::2], bounds[1::2]) for v in range(low, high + 1)])
    fixed = cp_model.CpModel()
    fixed.Proto().copy_from(proto)
    solver = cp_model.CpSolver()
    solver.parameters.num_workers = 1
    accepted = total = 0
    for values in itertools.product(*choices):
        for index, value in enumerate(values):
            domain = fixed.Proto().variables[index].domain
            domain.clear()
            domain.extend([value, value])
        status = solver.Solve(fixed)
        assert status in (cp_model.OPTIMAL, cp_model.INFEASIBLE), solver.StatusName(status)
        feasible = status == cp_model.OPTIMAL
        assert (violations(model, list(values)) == []) == feasible, (values, str(proto))
        accepted += feasible
        total += 1
    return accepted, total


@pytest.mark.parametrize("seed", [3, 11, 17, 29])
def test_agrees_with_cp_sat(seed):
    accepted, total = agreement(random_model(seed))
    assert total == 2 ** 6 * 4 * 3
    assert 0 < accepted < total
