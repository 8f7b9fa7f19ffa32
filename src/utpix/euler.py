"""Euler circuits (Hierholzer), for test sequences that walk every pair once."""


def circuit(unused, start):
    """Walk every edge of the directed graph {node: [successors]} once from `start`
    (the lists are consumed); returns the nodes in walk order."""
    stack, out = [start], []
    while stack:
        v = stack[-1]
        if unused[v]:
            stack.append(unused[v].pop())
        else:
            out.append(stack.pop())
    return out[::-1]
