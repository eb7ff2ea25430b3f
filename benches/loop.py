import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

PARTS = ("model", "splits", "loop")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in PARTS:
        print(f"usage: loop.py {'|'.join(PARTS)}", file=sys.stderr)
        return 2
    if arguments[0] in ("model", "splits"):
        import model_bench
        return model_bench.main() if arguments[0] == "model" else model_bench.splits()
    import transistor_loop
    return transistor_loop.main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) or 0)
