"""Run each block's shortest bench at the crossing corners and write doc/crossings.rst."""

import concurrent.futures
import datetime
import os
import subprocess
import sys
import tomllib

CONFIG = "tb/crossings.toml"
RECORD = "doc/crossings.rst"
BENCHES = ["startup", "buffer_ac", "buffer_loop", "integrator_loop", "holder_loop",
           "peak_loop", "discriminator", "gain"]


def corners():
    with open(CONFIG, "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def command(corner):
    return ["signoff", "sim", CONFIG, *BENCHES, "--corner", corner, "--samples", "0",
            "-j", "1", "--out", f"build/crossings/{corner}"]


def run(corner):
    result = subprocess.run(command(corner), capture_output=True, text=True)
    return corner, result.returncode, result.stdout + result.stderr


def table_rows(corner):
    path = f"build/crossings/{corner}/spec/table.md"
    if not os.path.isfile(path):
        return None
    rows = []
    with open(path) as handle:
        for line in handle:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) == 8 and cells[0] not in ("Row", "---"):
                rows.append([cells[0], cells[1], cells[2], cells[3], cells[7]])
    return rows


def write(results, started):
    lines = ["Crossings", "=========", "",
             "Each block's shortest bench was run once at the corners that the sign-off set does not",
             "cross, outside CI, by ``make crossings`` on " + started + ". Every row is judged at its",
             "specification limit, and a miss stays in the table as it was printed.", "",
             "The corners are defined in ``tb/crossings.toml``. This file is written by",
             "``tb/crossings.py`` from the tables that ``signoff sim`` left for each corner.", ""]
    for corner, code, output in results:
        title = f"{corner}"
        lines += [title, "-" * len(title), "", "``" + " ".join(command(corner)) + "`` (exit " + str(code) + ")", ""]
        rows = table_rows(corner)
        if not rows:
            lines += ["The run left no table. Its last lines were::", ""]
            lines += ["    " + line for line in output.strip().splitlines()[-8:]]
            lines.append("")
            continue
        lines += [".. list-table::", "   :header-rows: 1", "   :widths: 40 14 12 6 28", "",
                  "   * - Row", "     - Limit", "     - Value", "     - Unit", "     - Status"]
        for row in rows:
            lines.append("   * - " + row[0])
            lines += ["     - " + cell for cell in row[1:]]
        lines.append("")
    with open(RECORD, "w") as handle:
        handle.write("\n".join(lines))


def main():
    jobs = int(os.environ.get("JOBS", "4"))
    started = datetime.date.today().isoformat()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, corners()))
    write(results, started)
    failed = [corner for corner, code, _ in results if table_rows(corner) is None]
    print(f"crossings: {len(results) - len(failed)} corners recorded, {len(failed)} without a table")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
