# ---------------------------------------------------------------------------
# snm_post.py   report read SNM of one bench run
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from phabit.snm import read_butterfly, read_snm


def main():
    run = os.environ.get("SIGNOFF_DIR")
    if not run:
        raise RuntimeError("SIGNOFF_DIR is not set")
    snm = read_snm(*read_butterfly(os.path.join(run, "butterfly.txt")))
    print(f"snm_mv = {snm * 1000:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as e:
        print(f"snm_post: {e}", file=sys.stderr)
        sys.exit(1)
