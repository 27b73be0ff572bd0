from dataclasses import dataclass
from functools import lru_cache
from itertools import product

BREAK = None


class SymmetryError(ValueError):
    pass


@dataclass(frozen=True)
class Arrangement:
    slots: list         # contact nets and devices left to right, BREAK for an empty column
    gate_image: dict    # input rail -> the rail of its mirrored gate
    swapped: tuple      # input pairs whose rails sit at mirrored places

    @property
    def breaks(self):
        return self.slots.count(BREAK)

    @property
    def straps(self):
        """Contacts of a signal net beyond its first: each needs a strap to its twins."""
        nets = [slot for slot in self.slots if slot is not BREAK and slot != "VGND" and slot not in self.gate_image]
        return len(nets) - len(set(nets))

    @property
    def cost(self):
        return (-len(self.swapped), self.breaks, self.straps)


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


def arrange(topology, tree):
    """The narrowest order of the tree's devices whose gates mirror about the centre.

    Each input pair either trades places (P opposite P_N) or keeps them (P opposite P). Most traded pairs wins, so
    that pins land opposite their partners where the circuit allows, then fewest diffusion breaks, then fewest
    straps between contacts of one net."""
    best = None
    for choice in product((True, False), repeat=len(topology.pairs)):
        gate_image = {}
        for (true, complement), swap in zip(topology.pairs, choice):
            gate_image[true], gate_image[complement] = (complement, true) if swap else (true, complement)
        swapped = tuple(pair for pair, swap in zip(topology.pairs, choice) if swap)
        for slots in _search(topology, tree, gate_image):
            found = Arrangement(slots, gate_image, swapped)
            if best is None or found.cost < best.cost:
                best = found
    if best is None:
        raise SymmetryError(f"{topology.name}: no order of the tree mirrors its gates")
    return best


def _search(topology, tree, gate_image):
    """The fewest-break mirror orders, as a dynamic programme over the two open ends and what is left.

    Units of one device (same nets, gate and size) are interchangeable, so what is left is a count per device."""
    devices = {name: topology.devices[name] for name in tree}
    kinds = {}
    for name, device in sorted(devices.items()):
        key = (device.drain, device.gate, device.source, device.width, device.fingers, device.model)
        kinds.setdefault(key, []).append(name)
    keys = sorted(kinds)
    partner_of = {}
    for key in keys:
        drain, gate, source, width, fingers, model = key
        partner_of[key] = [other for other in keys if other[1] == gate_image.get(gate)
                           and other[3:] == (width, fingers, model)]

    def ends(key):
        return ((key[0], key[2]), (key[2], key[0]))

    def supply(net):
        return net == "VGND"

    @lru_cache(maxsize=None)
    def best(left, right, remaining):
        """(cost, left slots, right slots) for the inside, given the nets at the two open ends."""
        counts = dict(zip(keys, remaining))
        left_over = [key for key in keys if counts[key]]
        if not left_over:
            if left == right:
                return ((0, 0), (), ())
            return ((1, 0), (BREAK,), ())
        found = None
        if sum(counts.values()) == 1:
            key = left_over[0]
            if key not in partner_of[key]:
                return None
            name = kinds[key][0]
            for near, far in ends(key):
                breaks = (left != near) + (right != far)
                middle = ((BREAK, near) if left != near else ()) + (name, far)
                tail = () if right == far else (BREAK,)
                cost = (breaks, -(supply(far)))
                if found is None or cost < found[0]:
                    found = (cost, middle + tail, ())
            return found
        for key in left_over:
            for partner in partner_of[key]:
                if counts.get(partner, 0) < (2 if partner == key else 1):
                    continue
                after = dict(counts)
                after[key] -= 1
                after[partner] -= 1
                inner_remaining = tuple(after[k] for k in keys)
                name = kinds[key][counts[key] - 1]
                partner_name = kinds[partner][counts[partner] - 1 - (1 if partner == key else 0)]
                for near, far in ends(key):
                    for outer, inner in ends(partner):
                        joined = left == near
                        if joined != (right == outer):
                            continue
                        inside = best(far, inner, inner_remaining)
                        if inside is None:
                            continue
                        cost = (inside[0][0] + (0 if joined else 2), inside[0][1] - supply(far) - supply(inner))
                        if found is not None and cost >= found[0]:
                            continue
                        left_slots = ((name, far) if joined else (BREAK, near, name, far)) + inside[1]
                        right_slots = inside[2] + ((inner, partner_name) if joined else (inner, partner_name, outer, BREAK))
                        found = (cost, left_slots, right_slots)
        return found

    nets = sorted({net for key in keys for net in (key[0], key[2])})
    start = tuple(len(kinds[key]) for key in keys)
    results = []
    for first, last in product(nets, nets):
        inside = best(first, last, start)
        if inside is not None:
            results.append((inside[0], _joined([first, *inside[1], *inside[2], last])))
    if not results:
        return []
    least = min(cost for cost, _ in results)
    return [sequence for cost, sequence in results if cost[0] == least[0]]


def _joined(slots):
    """Where the two halves meet on one net, that net is one contact, not two."""
    result = []
    for slot in slots:
        if result and slot is not BREAK and slot == result[-1]:
            continue
        result.append(slot)
    return result
