"""Refresh bench figure."""

from cmfb_post import LEAVE_SEARCH, refresh_charge_pct
from measure import emit, progress, run
from settling import integrate_edges, windowed_record

RECORD = "refresh.dat"
COLUMNS = 7


def main():
    lead, time, columns = windowed_record(__doc__, RECORD, COLUMNS)
    phase, complement_1, complement_2, charge_1, charge_2, diff_current = columns

    # Read every window whose hand-over lies inside the record
    edges = integrate_edges(time, phase)
    progress(f"{RECORD}: {edges.size} integrate edges from {edges[0] * 1e9:.2f} ns to {edges[-1] * 1e9:.2f} ns")
    refresh = refresh_charge_pct(time, edges, phase, (complement_1, complement_2), (charge_1, charge_2),
                                 diff_current, lead, time[-1] - LEAVE_SEARCH)
    emit("refresh_charge_pct", refresh)


if __name__ == "__main__":
    run(main)
