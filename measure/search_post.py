#!/usr/bin/env python3
"""search_post: clocks from CAL to DONE, the code and the restarts of a search recorded alone
(benches/cal_edge.sp, benches/search_edge.sp)."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import cal_post  # noqa: E402
import filtermeas as fm  # noqa: E402


def main(folder):
    tr = cal_post.transient(os.path.join(folder, "search_tran.dat"))
    print(f"search_clocks = {tr['cal_clocks']}")
    print(f"search_code = {tr['sensed_code']}")
    print(f"search_restarts = {tr['search_restarts']}")


if __name__ == "__main__":
    fm.run_post(main)
