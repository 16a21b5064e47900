"""A complete assignment checked against every constraint of a CP-SAT model."""

from contextlib import contextmanager
from numbers import Integral

from ortools.sat import cp_model_pb2
from ortools.sat.python import cp_model

SHOWN = 8                # literals or terms written out for one broken constraint
LOWEST = -(2 ** 63)
HIGHEST = 2 ** 63 - 1

SUPPORTED = ("bool_or", "bool_and", "at_most_one", "exactly_one", "bool_xor", "linear", "lin_max")
KINDS = SUPPORTED + tuple(sorted(
    field.name for field in cp_model_pb2.ConstraintProto.DESCRIPTOR.oneofs_by_name["constraint"].fields
    if field.name not in SUPPORTED))


class CheckError(Exception):
    pass


def label(proto, index):
    return proto.variables[index].name or f"#{index}"


def within(value, domain):
    bounds = list(domain)
    return any(bounds[i] <= value <= bounds[i + 1] for i in range(0, len(bounds), 2))


def spans(domain):
    bounds = list(domain)
    parts = []
    for low, high in zip(bounds[::2], bounds[1::2]):
        low = "-inf" if low == LOWEST else low
        high = "inf" if high == HIGHEST else high
        parts.append(f"[{low}, {high}]")
    return " or ".join(parts) or "nothing"


def few(names, count):
    return ", ".join(names[:count]) + (", ..." if len(names) > count else "")


def check_domains(proto, values):
    if len(values) != len(proto.variables):
        raise CheckError(f"{len(values)} values for {len(proto.variables)} variables")
    outside = [index for index, value in enumerate(values)
               if not isinstance(value, Integral) or not within(value, proto.variables[index].domain)]
    if outside:
        shown = [f"{label(proto, i)}={values[i]!r} outside {spans(proto.variables[i].domain)}" for i in outside]
        raise CheckError(f"{len(outside)} values outside their domains: {few(shown, 5)}")


def values_of(model, assignment):
    """Values by proto index of a complete assignment {variable: value}; raises CheckError."""
    proto = model.Proto()
    values = [None] * len(proto.variables)
    for variable, value in assignment.items():
        if not isinstance(variable, cp_model.IntVar):
            raise CheckError(f"{variable} is not a variable: a negated literal or an expression")
        if variable.model_proto is not proto:
            raise CheckError(f"{variable.name} belongs to another model")
        if not isinstance(value, Integral):
            raise CheckError(f"{variable.name}: {value!r} is not an integer")
        values[variable.index] = int(value)

    missing = [label(proto, index) for index, value in enumerate(values) if value is None]
    if missing:
        raise CheckError(f"{len(missing)} variables without a value: {few(missing, 5)}")
    check_domains(proto, values)
    return values


def kind_of(constraint):
    for kind in KINDS:
        has = getattr(constraint, "has_" + kind, None)
        if has is None:
            raise CheckError(f"constraint type {kind} cannot be read from this ortools")
        if has():
            return kind
    return None


def truth(ref, values):
    return values[ref] == 1 if ref >= 0 else values[-ref - 1] == 0


def term(ref, values):
    # a negative ref is read as the negated variable, as the proto defines it; ortools
    # 9.15 rejects such refs in linear terms at validation, so none reach here today
    return values[ref] if ref >= 0 else -values[-ref - 1]


def evaluate(expression, values):
    return expression.offset + sum(coeff * term(ref, values)
                                   for ref, coeff in zip(expression.vars, expression.coeffs))


def holds(kind, constraint, values):
    if kind is None or not all(truth(ref, values) for ref in constraint.enforcement_literal):
        return True
    if kind == "linear":
        linear = constraint.linear
        total = sum(coeff * term(ref, values) for ref, coeff in zip(linear.vars, linear.coeffs))
        return within(total, linear.domain)
    if kind == "lin_max":
        argument = constraint.lin_max
        # the maximum of no expressions is below every value, as in CP-SAT's own checker
        highest = max((evaluate(expression, values) for expression in argument.exprs), default=None)
        return highest is not None and evaluate(argument.target, values) == highest

    refs = getattr(constraint, kind).literals
    count = sum(truth(ref, values) for ref in refs)
    if kind == "bool_or":
        return count >= 1
    if kind == "bool_and":
        return count == len(refs)
    if kind == "at_most_one":
        return count <= 1
    if kind == "exactly_one":
        return count == 1
    return count % 2 == 1


def violations(model, values):
    """Indices of the constraints that values break; raises CheckError for what cannot be checked."""
    proto = model.Proto()
    check_domains(proto, values)
    problem = model.Validate()
    if problem:
        raise CheckError(f"model rejected by CP-SAT: {problem}")

    broken = []
    for index, constraint in enumerate(proto.constraints):
        kind = kind_of(constraint)
        if kind is not None and kind not in SUPPORTED:
            raise CheckError(f"constraint {index} is a {kind} constraint, which is not evaluated here")
        if not holds(kind, constraint, values):
            broken.append(index)
    return broken


@contextmanager
def recording(model, ranges, name):
    """Records under name the span of constraints added inside the block."""
    first = len(model.Proto().constraints)
    yield
    ranges.setdefault(name, []).append((first, len(model.Proto().constraints)))


def rule_of(index, ranges):
    """The rule whose recorded span holds index, the innermost of nested spans, or None."""
    holding = [(first, -end, name) for name, spans_of_rule in ranges.items()
               for first, end in spans_of_rule if first <= index < end]
    return max(holding)[2] if holding else None


def literal_text(ref, values, names):
    if ref >= 0:
        return f"{names[ref]}={values[ref]}"
    return f"not({names[-ref - 1]}={values[-ref - 1]})"


def terms_text(refs, coeffs, offset, values, names):
    pairs = list(zip(refs, coeffs))
    if len(pairs) > SHOWN:
        # a long sum is shown by its nonzero terms
        pairs = [(ref, coeff) for ref, coeff in pairs if term(ref, values)]
    pieces = []
    for ref, coeff in pairs[:SHOWN]:
        index = ref if ref >= 0 else -ref - 1
        body = f"{names[index]}={values[index]}"
        if ref < 0:
            coeff, body = -coeff, f"({body})"
        pieces.append((coeff < 0, body if abs(coeff) == 1 else f"{abs(coeff)}*{body}"))
    if len(pairs) > SHOWN:
        pieces.append((False, "..."))
    if offset or not pieces:
        pieces.append((offset < 0, str(abs(offset))))
    text = ("-" if pieces[0][0] else "") + pieces[0][1]
    return text + "".join(f" {'-' if negative else '+'} {body}" for negative, body in pieces[1:])


def describe(kind, constraint, values, names):
    if kind == "linear":
        linear = constraint.linear
        total = sum(coeff * term(ref, values) for ref, coeff in zip(linear.vars, linear.coeffs))
        text = (f"linear {terms_text(linear.vars, linear.coeffs, 0, values, names)} = {total}"
                f" not in {spans(linear.domain)}")
    elif kind == "lin_max":
        argument = constraint.lin_max
        target, *exprs = [terms_text(e.vars, e.coeffs, e.offset, values, names)
                          for e in [argument.target, *argument.exprs]]
        text = f"lin_max {target} == max({few(exprs, SHOWN)})"
    else:
        refs = list(getattr(constraint, kind).literals)
        if len(refs) <= SHOWN:
            text = f"{kind}({', '.join(literal_text(ref, values, names) for ref in refs)})"
        else:
            # a long list is shown by the literals that break it
            wanted = kind != "bool_and"
            telling = [literal_text(ref, values, names) for ref in refs if truth(ref, values) == wanted]
            text = (f"{kind} of {len(refs)} literals, {'true' if wanted else 'false'}: "
                    f"{few(telling, SHOWN) or 'none'}")
    enforcement = [literal_text(ref, values, names) for ref in constraint.enforcement_literal]
    if enforcement:
        text += f" if {', '.join(enforcement)}"
    return text


def report(model, values, ranges):
    """(rule or 'unnamed', index, text) of every broken constraint, by index; empty when values hold."""
    proto = model.Proto()
    broken = violations(model, values)
    names = [label(proto, index) for index in range(len(proto.variables))] if broken else []
    out = []
    for index in broken:
        constraint = proto.constraints[index]
        text = describe(kind_of(constraint), constraint, values, names)
        out.append((rule_of(index, ranges) or "unnamed", index, text))
    return out
