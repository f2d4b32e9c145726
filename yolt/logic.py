"""Cell functions as state machines, and the arcs that characterisation must cover."""

import itertools
from collections import deque
from dataclasses import dataclass, field


@dataclass(frozen=True)
class Gate:
    """A threshold gate with hysteresis (threshold set), or a combinational cell given by a Python function."""
    name: str
    inputs: tuple
    threshold: int = 0
    weights: tuple = ()
    combinational: object = None      # vector -> level, for cells that hold nothing
    expression: str = ""              # Liberty function of a combinational cell
    reset: str = ""                   # an active-high input that forces the output to reset_level
    reset_level: int = 0
    reset_node: str = "Y"              # the node that the reset pulls, Y (TH22N) or the state node Z (TH22D)
    output: str = "Y"

    @property
    def holds(self):
        return self.combinational is None

    def next(self, vector, state):
        """The output after the inputs take vector, from the stored state (None while unknown)."""
        if not self.holds:
            return self.combinational(vector)
        levels = dict(zip(self.inputs, vector))
        if self.reset and levels.pop(self.reset):
            return self.reset_level
        weights = self.weights or (1,) * len(levels)
        if sum(weight * level for weight, level in zip(weights, levels.values())) >= self.threshold:
            return 1
        if not any(levels.values()):
            return 0
        return state

    def state_node(self, vector, output):
        """The level of the state node Z, the output inverter's input, in a settled state."""
        levels = dict(zip(self.inputs, vector))
        if self.reset and levels[self.reset] and self.reset_node == "Z":
            return 1 - self.reset_level
        if self.reset and levels[self.reset]:
            # TH22N's reset drives Y and leaves Z to the threshold networks, which see the held Y.
            vector = tuple(0 if pin == self.reset else level for pin, level in levels.items())
        return 1 - self.next(vector, output)

    def rows(self):
        """Statetable rows: (input words, next word)."""
        found = []
        for vector in itertools.product((0, 1), repeat=len(self.inputs)):
            level = self.next(vector, None)
            found.append((" ".join("LH"[bit] for bit in vector), "N" if level is None else "LH"[level]))
        return found


@dataclass(frozen=True)
class State:
    vector: tuple
    output: int


@dataclass(frozen=True)
class Arc:
    """An input edge that moves the output from a side state."""
    pin: str
    input_edge: int
    output_edge: int
    start: State

    @property
    def sense(self):
        return "positive_unate" if self.input_edge == self.output_edge else "negative_unate"


@dataclass
class Sequence:
    """Input vectors applied one after another from a settled start; marked steps are measured."""
    vectors: list
    measured: dict = field(default_factory=dict)   # step index: Arc
    quiet: dict = field(default_factory=dict)      # step index: (pin, edge) that leaves the output alone


GATES = {
    "yolt_inv_1": Gate("yolt_inv_1", ("A",), combinational=lambda vector: 1 - vector[0], expression="!A"),
    "yolt_th22_1": Gate("yolt_th22_1", ("A", "B"), threshold=2),
    "yolt_th22n_1": Gate("yolt_th22n_1", ("A", "B", "RST"), threshold=2, reset="RST", reset_level=0),
    "yolt_th23_1": Gate("yolt_th23_1", ("A", "B", "C"), threshold=2),
    "yolt_th34w2_1": Gate("yolt_th34w2_1", ("A", "B", "C", "D"), threshold=3, weights=(2, 1, 1, 1)),
    "yolt_inv_4": Gate("yolt_inv_4", ("A",), combinational=lambda vector: 1 - vector[0], expression="!A"),
    "yolt_buf_2": Gate("yolt_buf_2", ("A",), combinational=lambda vector: vector[0], expression="A", output="X"),
    # TH12 needs no hold, since one high input is both its threshold and its release.
    "yolt_th12_1": Gate("yolt_th12_1", ("A", "B"), combinational=lambda vector: max(vector), expression="A | B"),
    "yolt_th22d_1": Gate("yolt_th22d_1", ("A", "B", "RST"), threshold=2, reset="RST", reset_level=1, reset_node="Z"),
    "yolt_th33_1": Gate("yolt_th33_1", ("A", "B", "C"), threshold=3),
}

# Cells with outputs and no inputs: each output's constant level
CONSTANTS = {"yolt_tie_1": {"HI": 1, "LO": 0}}

# Cells with no devices, which the Liberty files carry for their area alone
PHYSICAL = ("yolt_tap_1", "yolt_fill_1", "yolt_fill_2", "yolt_fill_4", "yolt_fill_8")


def flip(vector, at):
    return tuple(1 - level if n == at else level for n, level in enumerate(vector))


def states(gate):
    """Every settled state: vector and the output it can hold."""
    found = []
    for vector in itertools.product((0, 1), repeat=len(gate.inputs)):
        for output in (0, 1):
            if gate.next(vector, output) == output:
                found.append(State(vector, output))
    return found


def arcs(gate):
    """{(pin, output edge): [Arc]} over every side state that lets the pin move the output."""
    found = {}
    for state in states(gate):
        for at, pin in enumerate(gate.inputs):
            after = gate.next(flip(state.vector, at), state.output)
            if after is not None and after != state.output:
                arc = Arc(pin, 1 - state.vector[at], after, state)
                found.setdefault((pin, after), []).append(arc)
    return found


def slowest(cases):
    """The case with the greatest value, from (value, case) pairs, such as the slowest side state. Ties keep the first."""
    cases = list(cases)
    if not cases:
        raise ValueError("nothing to choose from")
    best = cases[0]
    for case in cases[1:]:
        if case[0] > best[0]:
            best = case
    return best


def forced(gate):
    """Settled states whose output does not depend on what was stored, to start a transient from."""
    return [state for state in states(gate) if gate.next(state.vector, 1 - state.output) == state.output]


def path(gate, start, goal):
    """The shortest list of vectors that leads from start to the goal state, one input at a time."""
    queue, seen = deque([(start, [])]), {start}
    while queue:
        state, steps = queue.popleft()
        if state == goal:
            return steps
        for at in range(len(gate.inputs)):
            vector = flip(state.vector, at)
            nxt = State(vector, gate.next(vector, state.output))
            if nxt.output is not None and nxt not in seen:
                seen.add(nxt)
                queue.append((nxt, steps + [vector]))
    raise ValueError(f"{gate.name}: no way from {start} to {goal}")


def quiet_toggles(gate, pin):
    """A settled state from which the pin goes and comes back without moving the output, or None."""
    at = gate.inputs.index(pin)
    for state in states(gate):
        there = gate.next(flip(state.vector, at), state.output)
        back = gate.next(state.vector, there)
        if there == state.output and back == state.output:
            return state
    return None


def sequences(gate):
    """One sequence per input and per pair of side states: a quiet toggle, then the rise case, then the fall case.

    In a cell that holds, a case whose side state is forced goes first instead, from that state's operating point. A
    node that floats in such a state keeps the charge of the walk that led there for microseconds, as the top of
    TH22D's pull-ups does in reset, and its edge is slowest from the operating point. A combinational cell drives every
    node in every state, so its order is left as it is.
    """
    table, found = arcs(gate), []
    start, settled = forced(gate)[0], set(forced(gate)) if gate.holds else set()
    for pin in gate.inputs:
        rises, falls = table.get((pin, 1), []), table.get((pin, 0), [])
        quiet = quiet_toggles(gate, pin)
        at = gate.inputs.index(pin)
        for n in range(max(len(rises), len(falls))):
            cases = [case[n % len(case)] for case in (rises, falls) if case]
            head = next((arc for arc in cases if arc.start in settled), None)
            if head is not None:
                cases.remove(head)
            state = start if head is None else head.start
            vectors, marks, hushed = [state.vector], {}, {}

            def measure(arc):
                vectors.extend(path(gate, state, arc.start))
                vectors.append(flip(arc.start.vector, at))
                marks[len(vectors) - 1] = arc
                return State(vectors[-1], arc.output_edge)

            if head is not None:
                state = measure(head)
            if quiet and n == 0:
                vectors.extend(path(gate, state, quiet))
                for edge in (1 - quiet.vector[at], quiet.vector[at]):
                    vectors.append(flip(vectors[-1], at))
                    hushed[len(vectors) - 1] = (pin, edge)
                state = quiet
            for arc in cases:
                state = measure(arc)
            found.append(Sequence(vectors, marks, hushed))
    return found


def leakage_states(gate):
    """Every settled state, held ones included."""
    return states(gate)


def when(gate, state):
    """Liberty's condition for a settled state."""
    terms = [pin if level else f"!{pin}" for pin, level in zip(gate.inputs, state.vector)]
    if gate.holds and gate.next(state.vector, 1 - state.output) != state.output:
        terms.append(gate.output if state.output else f"!{gate.output}")
    return " & ".join(terms)
