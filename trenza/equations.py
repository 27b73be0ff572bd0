# FORMS OF THE OPTIMIZED MOMENI PAPER, SECTION 3
# Each form takes its operators (or_, and_, not_), so that one form serves z3, integers and Verilog text.
def carry_eq7(x1, x2, x3, x4, ops):
    return oa22(x1, x2, x3, x4, ops)


def sum_eq8(x1, x2, x3, x4, ops):
    or_, and_, not_ = ops
    return ao221(x1, x2, x3, x4, not_(carry_eq7(x1, x2, x3, x4, ops)), ops)


def carry_form4(x1, x2, x3, x4, ops):
    """The NOR of two NORs."""
    return nor2(nor2(x1, x2, ops), nor2(x3, x4, ops), ops)


def sum_form5(x1, x2, x3, x4, ops):
    """The OR of two XNORs."""
    or_, and_, not_ = ops
    return or_(xnor2(x1, x2, ops), xnor2(x3, x4, ops))


# CELL FUNCTIONS
# The true output of each dual-rail cell in its true inputs.
def oa22(a1, a2, b1, b2, ops):
    or_, and_, not_ = ops
    return and_(or_(a1, a2), or_(b1, b2))


def ao221(a1, a2, b1, b2, c1, ops):
    or_, and_, not_ = ops
    return or_(or_(and_(a1, a2), and_(b1, b2)), c1)


def xnor2(a, b, ops):
    or_, and_, not_ = ops
    return or_(and_(a, b), and_(not_(a), not_(b)))


def nor2(a, b, ops):
    or_, and_, not_ = ops
    return not_(or_(a, b))


BITS = (lambda a, b: a | b, lambda a, b: a & b, lambda a: 1 - a)


def compressor(x1, x2, x3, x4):
    """Carry and Sum of eqs. (7) and (8) for 0/1 inputs."""
    return carry_eq7(x1, x2, x3, x4, BITS), sum_eq8(x1, x2, x3, x4, BITS)


def error(x1, x2, x3, x4):
    carry, total = compressor(x1, x2, x3, x4)
    return 2 * carry + total - (x1 + x2 + x3 + x4)
