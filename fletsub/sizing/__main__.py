import argparse
import importlib

BLOCKS = ["biasgen", "follower", "comparator", "refladder"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="print every block's sizes")
    parser.add_argument("--tables", default="build/tables")
    args = parser.parse_args(argv)
    for name in BLOCKS:
        module = importlib.import_module(f"fletsub.sizing.{name}")
        print(f"== {name}")
        module.report(args.tables)


if __name__ == "__main__":
    main()
