from dataclasses import dataclass
from functools import lru_cache
from itertools import product

BREAK = None


class SymmetryError(ValueError):
    pass


@dataclass(frozen=True)
class Arrangement:
    slots: list         # contact nets and devices left to right, BREAK for an empty column
    swapped: tuple      # input pairs with a gate of one rail at the mirror image of a gate of the other

    @property
    def breaks(self):
        return self.slots.count(BREAK)

    @property
    def cost(self):
        return (self.breaks, -len(self.swapped))


def latch_of(topology):
    """The cross-coupled pfet pair on VPWR, as (device, device, node it pulls up, node the other pulls up)."""
    loads = {}
    for device in topology.devices.values():
        if device.kind != "p":
            continue
        if device.source == "VPWR":
            loads[device.name] = (device.drain, device.gate)
        elif device.drain == "VPWR":
            loads[device.name] = (device.source, device.gate)
    found = []
    for first, (node, gate) in sorted(loads.items()):
        for second, (other_node, other_gate) in sorted(loads.items()):
            if first < second and node == other_gate and other_node == gate and node != other_node:
                found.append((first, second, node, other_node))
    if len(found) != 1:
        raise SymmetryError(f"{topology.name}: expected one cross-coupled pfet pair on VPWR, found {len(found)}")
    return found[0]


def arrange(topology, tree, edge=None):
    """The narrowest order of the tree's devices whose gates mirror about the centre, or None where edge (a net
    that both ends must carry) leaves no order.

    A gate mirrors any gate of the same type and size. Fewest diffusion breaks wins, then most input pairs whose
    rails stand opposite each other, so that their pins land on mirrored gates."""
    for budget in range(len(tree) + 2):
        orders = _search(topology, tree, edge, budget)
        if orders:
            return max((Arrangement(slots, _opposite_pairs(topology, slots)) for slots in orders),
                       key=lambda arrangement: (len(arrangement.swapped), -arrangement.breaks))
    if edge is None:
        raise SymmetryError(f"{topology.name}: no order of the tree mirrors its gates")
    return None


def _opposite_pairs(topology, slots):
    gates = {index: topology.devices[slot].gate for index, slot in enumerate(slots) if slot in topology.devices}
    last = len(slots) - 1
    return tuple(pair for pair in topology.pairs
                 if any(gate == pair[0] and gates.get(last - index) == pair[1] for index, gate in gates.items()))


def _search(topology, tree, edge=None, budget=0):
    """The mirror orders with at most budget diffusion breaks, as a dynamic programme over the two open ends and
    what is left, each with the most mirrored places that hold the two rails of an input pair.

    Units of one device (same nets, gate and size) are interchangeable, so what is left is a count per device."""
    devices = {name: topology.devices[name] for name in tree}
    kinds = {}
    for name, device in sorted(devices.items()):
        key = (device.drain, device.gate, device.source, device.width, device.fingers, device.model)
        kinds.setdefault(key, []).append(name)
    keys = sorted(kinds)
    partner_of = {key: [other for other in keys if other[3:] == key[3:]] for key in keys}
    rail_of = {}
    for true, complement in topology.pairs:
        rail_of[true], rail_of[complement] = complement, true

    def opposite(key, partner):
        return int(rail_of.get(key[1]) == partner[1])

    def ends(key):
        return ((key[0], key[2]), (key[2], key[0]))

    def better(candidate, found):
        return found is None or (candidate[0], -candidate[1]) > (found[0], -found[1])

    return _orders(keys, kinds, partner_of, opposite, ends, better, edge, budget)


def _orders(keys, kinds, partner_of, opposite, ends, better, edge, budget):
    index = {key: position for position, key in enumerate(keys)}
    partners = [[index[partner] for partner in partner_of[key]] for key in keys]
    key_ends = [ends(key) for key in keys]
    bonus = [[opposite(key, partner) for partner in keys] for key in keys]

    @lru_cache(maxsize=None)
    def best(left, right, remaining, budget):
        """(opposite places, breaks, left slots, right slots) for the inside, given the nets at the two open
        ends, or None where no order fits the budget."""
        left_over = [position for position, count in enumerate(remaining) if count]
        if not left_over:
            if left == right:
                return (0, 0, (), ())
            return (0, 1, (BREAK,), ()) if budget >= 1 else None
        found = None
        if sum(remaining) == 1:
            name = kinds[keys[left_over[0]]][0]
            for near, far in key_ends[left_over[0]]:
                breaks = (left != near) + (right != far)
                if breaks > budget:
                    continue
                middle = ((BREAK, near) if left != near else ()) + (name, far)
                tail = () if right == far else (BREAK,)
                candidate = (0, breaks, middle + tail, ())
                if better(candidate, found):
                    found = candidate
            return found
        for first in left_over:
            for second in partners[first]:
                if remaining[second] < (2 if second == first else 1):
                    continue
                after = list(remaining)
                after[first] -= 1
                after[second] -= 1
                inner_remaining = tuple(after)
                name = kinds[keys[first]][remaining[first] - 1]
                partner_name = kinds[keys[second]][remaining[second] - 1 - (1 if second == first else 0)]
                for near, far in key_ends[first]:
                    joined = left == near
                    if not joined and budget < 2:
                        continue
                    for outer, inner in key_ends[second]:
                        if joined != (right == outer):
                            continue
                        spent = 0 if joined else 2
                        inside = best(far, inner, inner_remaining, budget - spent)
                        if inside is None:
                            continue
                        candidate = (inside[0] + bonus[first][second], inside[1] + spent)
                        if not better(candidate, found):
                            continue
                        left_slots = ((name, far) if joined else (BREAK, near, name, far)) + inside[2]
                        right_slots = inside[3] + ((inner, partner_name) if joined else (inner, partner_name, outer, BREAK))
                        found = (*candidate, left_slots, right_slots)
        return found

    nets = sorted({net for key in keys for net in (key[0], key[2])})
    start = tuple(len(kinds[key]) for key in keys)
    results = []
    for first, last in product(nets, nets):
        if edge is not None and not first == last == edge:
            continue
        inside = best(first, last, start, budget)
        if inside is not None:
            results.append(_joined([first, *inside[2], *inside[3], last]))
    return results


def _joined(slots):
    """Where the two halves meet on one net, that net is one contact, not two."""
    result = []
    for slot in slots:
        if result and slot is not BREAK and slot == result[-1]:
            continue
        result.append(slot)
    return result
