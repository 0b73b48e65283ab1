"""Results table from the logs of `signoff sim` runs: python3 -m poprail.table LOG..."""
import re
import sys

ROW = re.compile(r"^row (\S+), (.+?): (.+)$")


def rows(paths):
    found = []
    for path in paths:
        with open(path) as log:
            lines = log.read().splitlines()
        bench = [line for line in lines if ROW.match(line)]
        if not bench:
            raise ValueError(f"{path}: no row was judged (the run printed: {lines[-1:]})")
        found += [ROW.match(line).groups() for line in bench]
    return found


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if not paths:
        print("table: no logs given", file=sys.stderr)
        return 1
    try:
        found = rows(paths)
    except (OSError, ValueError) as error:
        print(f"table: {error}", file=sys.stderr)
        return 1
    width = max(len(name) for name, _, _ in found)
    for name, verdict, figure in found:
        print(f"{name:<{width}}  {verdict:<24}  {figure}")
    unmeasured = [name for name, verdict, _ in found if verdict == "not measured"]
    if unmeasured:
        print(f"table: no value for {', '.join(unmeasured)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
