# Command line runs in tests

from bamboo_tank import cli


def run(arguments, capsys):
    """Run bamboo-tank in the test, echo its output, and return status, out and err."""
    status = cli.main(arguments)
    captured = capsys.readouterr()
    print(captured.out, end="")
    print(captured.err, end="")
    return status, captured.out, captured.err
