# ----------------------------------------------------------------------------
# logic.py : cell functions, input states and arc senses
# ----------------------------------------------------------------------------
import itertools
import re


class LogicError(ValueError):
    pass


_TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|()])")


def _compile(function, inputs):
    tokens = []
    position = 0
    text = function.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match:
            raise LogicError(f"cannot read function {function!r} at {text[position:]!r}")
        token = match.group(1)
        if token[0].isalpha() or token[0] == "_":
            if token not in inputs:
                raise LogicError(f"function {function!r} names {token}, which is not an input")
            tokens.append(f"v[{token!r}]")
        else:
            tokens.append({"!": " not ", "&": " and ", "|": " or "}.get(token, token))
        position = match.end()
    source = "".join(tokens).strip()
    try:
        code = compile(source, "<function>", "eval")
    except SyntaxError:
        raise LogicError(f"cannot read function {function!r}") from None
    return code


class Function:
    """A combinational output, with an optional three-state control."""

    def __init__(self, function, inputs, three_state=None):
        self.text = function
        self.inputs = list(inputs)
        self.three_state = three_state
        self._code = _compile(function, self.inputs)
        self._disable = _compile(three_state, self.inputs) if three_state else None

    def value(self, state):
        """0 or 1, or 'z' where the output is disabled."""
        missing = set(self.inputs) - set(state)
        if missing:
            raise LogicError(f"state lacks {sorted(missing)}")
        if self._disable is not None and eval(self._disable, {}, {"v": state}):
            return "z"
        return int(bool(eval(self._code, {}, {"v": state})))

    def states(self):
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, bits))

    def side_states(self, pin):
        """States of the other inputs under which a move of `pin` moves the output."""
        result = []
        others = [name for name in self.inputs if name != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low = self.value({**side, pin: 0})
            high = self.value({**side, pin: 1})
            if "z" in (low, high) or low == high:
                continue
            result.append(side)
        return result

    def sense(self, pin):
        senses = set()
        for side in self.side_states(pin):
            senses.add("positive_unate" if self.value({**side, pin: 1}) == 1 else "negative_unate")
        if not senses:
            raise LogicError(f"no state sensitises {pin} in {self.text!r}")
        return senses.pop() if len(senses) == 1 else "non_unate"


def when(state):
    """Liberty `when` string of a state, in input order."""
    return "&".join(name if bit else f"!{name}" for name, bit in state.items())
