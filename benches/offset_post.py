# ---------------------------------------------------------------------------
# offset_post.py   report the offset of one ramp bench run
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from phabit.offset import OffsetError, main

if __name__ == "__main__":
    try:
        main()
    except OffsetError as e:
        print(f"offset_post: {e}", file=sys.stderr)
        sys.exit(1)
