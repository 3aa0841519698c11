"""Reading SPICE netlists: continuation lines joined into logical lines, and an instance line
split into its head (name, nodes, model) and its parameters."""


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_parameters(tokens):
    for index, token in enumerate(tokens):
        if "=" in token:
            return tokens[:index], dict(token.split("=", 1) for token in tokens[index:])
    return tokens, {}
