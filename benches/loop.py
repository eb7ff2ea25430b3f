import sys
from pathlib import Path

sys.path[:0] = [str(Path(__file__).resolve().parents[1]), str(Path(__file__).resolve().parent)]

PARTS = ("model", "loop")


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in PARTS:
        print(f"usage: loop.py {'|'.join(PARTS)}", file=sys.stderr)
        return 2
    if arguments[0] == "model":
        import model_bench
        return model_bench.main()
    import transistor_loop
    return transistor_loop.main()


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]) or 0)
