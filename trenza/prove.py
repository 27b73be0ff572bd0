import sys

from trenza import equations


class ProofError(RuntimeError):
    pass


def prove():
    """z3 proves eq. (7) equal to form (4) and eq. (8) equal to form (5); a list of (claim, counterexample)."""
    try:
        import z3
    except ImportError as error:
        raise ProofError(f"z3 cannot be loaded ({error})") from None
    x1, x2, x3, x4 = z3.Bools("x1 x2 x3 x4")
    ops = (z3.Or, z3.And, z3.Not)
    claims = [
        ("eq. (7) equals form (4)", equations.carry_eq7, equations.carry_form4),
        ("eq. (8) equals form (5)", equations.sum_eq8, equations.sum_form5),
    ]
    failures = []
    for claim, left, right in claims:
        solver = z3.Solver()
        solver.add(left(x1, x2, x3, x4, ops) != right(x1, x2, x3, x4, ops))
        answer = solver.check()
        if answer == z3.unsat:
            continue
        if answer != z3.sat:
            raise ProofError(f"{claim}: z3 answered {answer}, so nothing is proved")
        model = solver.model()
        values = {name: z3.is_true(model.eval(variable, model_completion=True))
                  for name, variable in zip(("X1", "X2", "X3", "X4"), (x1, x2, x3, x4))}
        failures.append((claim, values))
    return failures


def main():
    try:
        failures = prove()
    except ProofError as error:
        print(f"prove: {error}", file=sys.stderr)
        return 1
    for claim, values in failures:
        inputs = " ".join(f"{name}={int(value)}" for name, value in values.items())
        print(f"prove: {claim} fails, counterexample {inputs}")
    if failures:
        return 1
    print("prove: eq. (7) equals form (4) and eq. (8) equals form (5) for every input")
    return 0


if __name__ == "__main__":
    sys.exit(main())
