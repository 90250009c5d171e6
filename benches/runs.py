import sys

from . import measure, spice
from .search import TARGET_MHZ, search_code


def note(text):
    print(text, file=sys.stderr)


# TRIM SEARCH

def ac_response(setup, code, temp=None, hierarchy=None, label=None, vdd=None):
    """One AC run; temp=None and vdd=None keep the header's temperature and supply."""
    name = f"ac_code{code:02d}_{label or ('t27' if temp is not None else 'run')}" + (f"_v{vdd:g}" if vdd is not None else "")
    table = setup.run_dir / f"{name}.txt"
    table.unlink(missing_ok=True)
    spice.run(setup, name, spice.ac_deck(setup, code, table, temp, vdd, hierarchy),
              setup.temp if temp is None else temp)
    data = spice.read_table(table, 2, rows=spice.AC_SWEEP[0])
    return measure.response(data[:, 0], data[:, 1])


def find_code(setup, vdd=None):
    found = search_code(lambda code: ac_response(setup, code, spice.SEARCH_TEMP, vdd=vdd),
                        key=lambda result: result.f0_mhz)
    note(f"trim code {found.code}, f0 {found.f0_mhz:.4f} MHz at {spice.SEARCH_TEMP:g} C "
         f"after {len(found.results)} AC runs")
    if not found.crossed:
        note(f"warning: search ended at code {found.code} without crossing {TARGET_MHZ:g} MHz")
    return found


# LIVE FILTER
# A live filter keeps its centre gain within 1 dB of the 27 C search from -40 to 125 C, while a dead
# bias or a latched node costs tens of dB. Its f0 must also lie inside the 20 to 40 MHz noise band.
LIVE_GAIN_DB = 3.0
LIVE_BAND_MHZ = (20.0, 40.0)


def require_live(setup, found, what):
    """AC at the run's temperature with the found code, voided unless the filter works."""
    live = ac_response(setup, found.code)
    step = measure.require_live(found.results[found.code], live, LIVE_GAIN_DB, LIVE_BAND_MHZ, what)
    note(f"AC at {setup.temp:g} C: f0 {live.f0_mhz:.3f} MHz, centre gain {live.gain_db:.2f} dB, "
         f"{step:+.2f} dB from the search")
    return live
