def bench_figures(text):
    """(figures, comments) of a bench's output: NAME = NUMBER lines and # lines."""
    figures, comments = {}, []
    for line in text.splitlines():
        if line.startswith("#"):
            comments.append(line)
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures, comments
