"""Liberty boolean functions (next_state, clear, function) evaluated on pin levels."""


class LogicError(Exception):
    pass


def _tokens(text):
    words, name = [], ""
    for char in text:
        if char.isalnum() or char == "_":
            name += char
            continue
        if name:
            words.append(name)
            name = ""
        if char in "!&|()":
            words.append(char)
        elif not char.isspace():
            raise LogicError(f"{text!r}: unknown character {char!r}")
    if name:
        words.append(name)
    return words


def evaluate(text, levels):
    """The value (0 or 1) of a function with ! & | and parentheses, & binding tighter than |."""
    words = _tokens(text)
    position = 0

    def peek():
        return words[position] if position < len(words) else None

    def take():
        nonlocal position
        if position >= len(words):
            raise LogicError(f"{text!r} ends early")
        position += 1
        return words[position - 1]

    def either():
        value = both()
        while peek() == "|":
            take()
            value = both() | value
        return value

    def both():
        value = single()
        while peek() == "&":
            take()
            value = single() & value
        return value

    def single():
        word = take()
        if word == "!":
            return 1 - single()
        if word == "(":
            value = either()
            if take() != ")":
                raise LogicError(f"{text!r}: unbalanced parentheses")
            return value
        if word in "&|)":
            raise LogicError(f"{text!r}: {word} out of place")
        if word not in levels:
            raise LogicError(f"{text!r}: no level for {word}")
        level = levels[word]
        if level not in (0, 1):
            raise LogicError(f"{text!r}: {word} is {level!r}, not 0 or 1")
        return level

    value = either()
    if position != len(words):
        raise LogicError(f"{text!r}: {words[position]} out of place")
    return value
