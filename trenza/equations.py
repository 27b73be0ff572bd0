# FORMS OF THE OPTIMIZED MOMENI PAPER, SECTION 3
# Each form takes its operators (or_, and_, not_), so that one form serves z3, integers and Verilog text.
def carry_eq7(x1, x2, x3, x4, ops):
    or_, and_, not_ = ops
    return and_(or_(x1, x2), or_(x3, x4))


def sum_eq8(x1, x2, x3, x4, ops):
    or_, and_, not_ = ops
    return or_(or_(and_(x1, x2), and_(x3, x4)), not_(carry_eq7(x1, x2, x3, x4, ops)))


def carry_form4(x1, x2, x3, x4, ops):
    """The NOR of two NORs."""
    or_, and_, not_ = ops
    return not_(or_(not_(or_(x1, x2)), not_(or_(x3, x4))))


def sum_form5(x1, x2, x3, x4, ops):
    """The OR of two XNORs."""
    or_, and_, not_ = ops

    def xnor(a, b):
        return or_(and_(a, b), and_(not_(a), not_(b)))

    return or_(xnor(x1, x2), xnor(x3, x4))


BITS = (lambda a, b: a | b, lambda a, b: a & b, lambda a: 1 - a)


def compressor(x1, x2, x3, x4):
    """Carry and Sum of eqs. (7) and (8) for 0/1 inputs."""
    return carry_eq7(x1, x2, x3, x4, BITS), sum_eq8(x1, x2, x3, x4, BITS)


def error(x1, x2, x3, x4):
    carry, total = compressor(x1, x2, x3, x4)
    return 2 * carry + total - (x1 + x2 + x3 + x4)
