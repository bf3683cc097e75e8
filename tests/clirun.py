# Command line runs in tests

from bamboo_tank import cli


def run(arguments, capsys):
    """Run bamboo-tank in the test, echo its output, and return status, out and err."""
    status = cli.main(arguments)
    captured = capsys.readouterr()
    print(captured.out, end="")
    print(captured.err, end="")
    return status, captured.out, captured.err


def printed(text):
    """The figures of a command's output."""
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures
