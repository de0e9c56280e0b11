"""Grid router for cell wiring."""

import heapq
from dataclasses import dataclass, field

# Metal2 runs vertically, Metal3 horizontally
M2, M3 = 0, 1


class RouteError(RuntimeError):
    """Nets that could not be wired without a conflict."""


@dataclass
class NetRoute:
    net: str
    nodes: set = field(default_factory=set)
    edges: set = field(default_factory=set)
    via1: set = field(default_factory=set)


class Router:
    """Negotiated-congestion router on a two-layer grid.

    A pin is a list of access nodes (column, row) on Metal2, each of which
    may take a Via1 down to the pin's own Metal1.
    """

    def __init__(self, columns, rows, via_cost=3.0, blocked=(), stubs=False):
        self.stubs = stubs
        self.columns = columns
        self.rows = rows
        self.via_cost = via_cost
        self.blocked = set(blocked)
        self.history = {}

    def neighbours(self, node):
        layer, column, row = node
        if layer == M2:
            if row > 0:
                yield (M2, column, row - 1), 1.0
            if row < self.rows - 1:
                yield (M2, column, row + 1), 1.0
            yield (M3, column, row), self.via_cost
        else:
            if column > 0:
                yield (M3, column - 1, row), 1.0
            if column < self.columns - 1:
                yield (M3, column + 1, row), 1.0
            yield (M2, column, row), self.via_cost

    def node_cost(self, node, net, usage, factor):
        others = sum(1 for owner in usage.get(node, ()) if owner != net)
        return (1.0 + self.history.get(node, 0.0)) * (1.0 + factor * others)

    def search(self, net, sources, targets, usage, factor, forbidden):
        """Cheapest path from any source to any target node."""
        if not targets:
            return None
        low_column = min(t[1] for t in targets)
        high_column = max(t[1] for t in targets)
        low_row = min(t[2] for t in targets)
        high_row = max(t[2] for t in targets)

        def estimate(node):
            _, column, row = node
            dx = max(low_column - column, 0, column - high_column)
            dy = max(low_row - row, 0, row - high_row)
            return dx + dy

        best = {}
        parent = {}
        heap = []
        for node in sources:
            best[node] = 0.0
            parent[node] = None
            heapq.heappush(heap, (estimate(node), 0.0, node))
        while heap:
            _, cost, node = heapq.heappop(heap)
            if cost > best.get(node, float("inf")):
                continue
            if node in targets:
                path = []
                while node is not None:
                    path.append(node)
                    node = parent[node]
                return path[::-1]
            for step, weight in self.neighbours(node):
                if step in self.blocked or step in forbidden:
                    continue
                total = cost + weight * self.node_cost(step, net, usage, factor)
                if total < best.get(step, float("inf")):
                    best[step] = total
                    parent[step] = node
                    heapq.heappush(heap, (total + estimate(step), total, step))
        return None

    def route_net(self, net, pins, usage, factor, forbidden, needs_m3):
        result = NetRoute(net)
        access = [{(M2, column, row) for column, row in pin} for pin in pins]
        if not access:
            return result

        # Grow a tree from the first pin
        start = access[0]
        tree = set()
        remaining = [set(nodes) for nodes in access[1:]]
        sources = set(start)
        while remaining:
            targets = set().union(*remaining)
            path = self.search(net, sources, targets, usage, factor, forbidden)
            if path is None:
                raise RouteError(f"net {net}: no path between its pins")
            if not tree:
                result.via1.add(path[0])
            result.via1.add(path[-1])
            for a, b in zip(path, path[1:]):
                result.edges.add((a, b) if a < b else (b, a))
            tree.update(path)
            for nodes in remaining:
                if nodes & tree and not nodes & result.via1:
                    result.via1.add(min(nodes & tree))
            remaining = [nodes for nodes in remaining if not nodes & tree]
            sources = set(tree)
        if not tree:
            node = min(start, key=lambda n: (self.node_cost(n, net, usage, factor), n))
            tree.add(node)
            result.via1.add(node)

        # Lift a port net to Metal3 for its label
        if needs_m3 and not any(node[0] == M3 for node in tree):
            targets = {(M3, node[1], node[2]) for node in tree}
            path = self.search(net, set(tree), targets, usage, factor, forbidden)
            if path is None:
                raise RouteError(f"net {net}: cannot reach Metal3")
            for a, b in zip(path, path[1:]):
                result.edges.add((a, b) if a < b else (b, a))
            tree.update(path)
        if self.stubs:
            self.add_stubs(result, tree, usage, forbidden)
        result.nodes = tree
        return result

    def add_stubs(self, result, tree, usage, forbidden):
        """Give each lone via pad a one-step stub along its layer, so that its metal reaches the minimum
        area and the negotiation sees the node it takes."""
        for node in sorted(tree):
            layer, column, row = node
            linked = any(node in edge and edge[0][0] == edge[1][0] == layer for edge in result.edges)
            if linked:
                continue
            steps = [(0, 1), (0, -1), (1, 0), (-1, 0)] if layer == M2 else [(1, 0), (-1, 0), (0, 1), (0, -1)]
            options = []
            for rank, (dx, dy) in enumerate(steps):
                other = (layer, column + dx, row + dy)
                if not (0 <= other[1] < self.columns and 0 <= other[2] < self.rows):
                    continue
                if other in self.blocked or other in forbidden:
                    continue
                others = sum(1 for owner in usage.get(other, ()) if owner != result.net)
                options.append((others, rank, other))
            if not options:
                continue
            _, _, other = min(options)
            tree.add(other)
            result.edges.add((node, other) if node < other else (other, node))

    def route(self, nets, needs_m3=(), passes=40):
        """Wire every net; nets maps a name to its list of pins."""
        order = sorted(nets, key=lambda name: (-len(nets[name]), name))

        # Keep each net off the other nets' only access nodes
        reserved = {}
        for name, pins in nets.items():
            for pin in pins:
                if len(pin) <= 2:
                    for column, row in pin:
                        reserved.setdefault((M2, column, row), set()).add(name)

        routes = {}
        usage = {}
        factor = 0.5
        for attempt in range(passes):
            for name in order:
                if name in routes:
                    for node in routes[name].nodes:
                        usage[node].discard(name)
                forbidden = {node for node, owners in reserved.items() if name not in owners}
                routes[name] = self.route_net(name, nets[name], usage, factor, forbidden,
                                              name in needs_m3)
                for node in routes[name].nodes:
                    usage.setdefault(node, set()).add(name)

            shared = [node for node, owners in usage.items() if len(owners) > 1]
            if not shared:
                return routes
            for node in shared:
                self.history[node] = self.history.get(node, 0.0) + 1.0
            factor *= 1.6
        nets_in_conflict = sorted({name for node in shared for name in usage[node]})
        raise RouteError(f"{len(shared)} grid nodes still shared after {passes} passes, "
                         f"nets {', '.join(nets_in_conflict)}")
