from dataclasses import dataclass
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
        return (self.breaks, self.straps, -len(self.swapped))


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

    Each input pair either trades places (P opposite P_N) or keeps them (P opposite P). Fewest diffusion breaks
    wins, then fewest straps between contacts of one net, then most traded pairs, so that pins land opposite their
    partners where the circuit allows."""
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
    devices = {name: topology.devices[name] for name in tree}
    best = None

    def ends(name):
        device = devices[name]
        return ((device.drain, device.source), (device.source, device.drain))

    def partners(name):
        wanted = gate_image.get(devices[name].gate)
        return [other for other in devices if devices[other].gate == wanted
                and devices[other].width == devices[name].width and devices[other].fingers == devices[name].fingers]

    # left grows rightwards from the left edge, right grows leftwards from the right edge
    def search(left, right, remaining):
        nonlocal best
        breaks = left.count(BREAK) * 2
        if best is not None and breaks > best[0]:
            return
        if not remaining:
            if left[-1] == right[0]:
                offer(left + right[1:], breaks)
            else:
                offer(left + [BREAK] + right, breaks + 1)
            return
        if len(remaining) == 1:
            name = next(iter(remaining))
            if gate_image.get(devices[name].gate) != devices[name].gate:
                return
            for near, far in ends(name):
                middle = [name, far] if left[-1] == near else [BREAK, near, name, far]
                tail = right[1:] if right[0] == far else [BREAK] + right
                offer(left + middle + tail, breaks + (left[-1] != near) + (right[0] != far))
            return
        for name in sorted(remaining):
            for partner in partners(name):
                if partner == name or partner not in remaining:
                    continue
                for near, far in ends(name):
                    for outer, inner in ends(partner):
                        joined = left[-1] == near
                        if joined != (right[0] == outer):
                            continue
                        new_left = left + [name, far] if joined else left + [BREAK, near, name, far]
                        new_right = [inner, partner] + right if joined else [inner, partner, outer, BREAK] + right
                        search(new_left, new_right, remaining - {name, partner})

    def offer(sequence, breaks):
        nonlocal best
        if best is None or breaks < best[0]:
            best = (breaks, [sequence])
        elif breaks == best[0] and sequence not in best[1]:
            best[1].append(sequence)

    nets = sorted({net for name in tree for net in (devices[name].drain, devices[name].source)})
    for first, last in product(nets, nets):
        search([first], [last], frozenset(tree))
    return best[1] if best else []

