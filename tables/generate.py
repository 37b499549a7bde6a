import argparse
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from tables import delay, diodes, gmid, sim


def write_csv(path, columns, lines):
    path.write_text(",".join(columns) + "\n" + "".join(line + "\n" for line in lines))


def main():
    parser = argparse.ArgumentParser(description="Generate gm/ID, threshold and delay tables.")
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--jobs", type=int, default=3, help="concurrent ngspice processes")
    args = parser.parse_args()

    out = Path(args.out)
    work = out / "run"
    if work.exists():
        shutil.rmtree(work)
    out.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()

    # JOBS
    # One ngspice process per deck, each in its own folder, so the pool size
    # is the core count. Threads are enough because ngspice does the work.
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        gmid_jobs = {(device, corner.name): pool.submit(gmid.run, device, corner,
                                                        work / f"gmid_{device}_{corner.name}")
                     for device in gmid.DEVICES for corner in sim.CORNERS}
        delay_jobs = {corner.name: pool.submit(delay.run, corner, work / f"delay_{corner.name}")
                      for corner in sim.CORNERS}
        diode_jobs = [pool.submit(diodes.run, process, work / f"diodes_{process}") for process in diodes.PROCESSES]

    # GM/ID AND THRESHOLD
    threshold_lines = []
    for (device, corner_name), job in gmid_jobs.items():
        points, thresholds = job.result()
        write_csv(out / f"gmid_{device}_{corner_name}.csv", gmid.COLUMNS,
                  [gmid.format_row(row) for row in points])
        threshold_lines += [f"{device},{corner_name},{length:g},{vth:.4f}"
                            for length, vth in thresholds.items()]

    # DELAY
    for corner_name, job in delay_jobs.items():
        write_csv(out / f"delay_{corner_name}.csv", delay.COLUMNS,
                  [delay.format_row(row) for row in job.result()])

    # CELL WEIGHTS
    write_csv(out / "diodes.csv", diodes.COLUMNS,
              [diodes.format_row(row) for job in diode_jobs for row in job.result()])

    # The threshold file is the make target, so it is written last.
    write_csv(out / "vth.csv", ("device", "corner", "l_um", "vth"), threshold_lines)

    # SANITY
    points, _ = gmid_jobs[("nfet_01v8", "tt")].result()
    reference = next(row for row in points
                     if row["mode"] == "diode" and row["l_um"] == 0.15 and abs(row["vgs"] - 1.8) < 1e-6)
    print(f"nfet_01v8 W=1 L=0.15 tt, VGS=VDS=1.8 V: ID = {reference['id'] * 1e6:.1f} uA")
    print(f"tables written to {out} in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
