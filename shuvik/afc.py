# ============================================================================
# afc.py    band-select search figures of the afc bench
# ============================================================================
import re

from .waveform import MeasurementError, average, column, frequency, window

WINDOW_S = 6e-9
MIN_CYCLES = 16
VTUNE_TOLERANCE_V = 0.005
SETTINGS = ("afc_target_mhz", "afc_t_top_ns", "afc_t_stop_ns")


# ---- deck settings from the log -----------------------------------------------

def logged_value(text, name):
    """Last value that ngspice printed as 'name = number'."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if not matches:
        raise MeasurementError(f"{name} not printed in the log")
    try:
        return float(matches[-1])
    except ValueError as error:
        raise MeasurementError(f"{name} is no number: {matches[-1]!r}") from error


def deck_settings(text):
    return {name: logged_value(text, name) for name in SETTINGS}


# ---- logic levels --------------------------------------------------------------

def logic_high(waves, name):
    """Samples of a bridged logic output above half the supply."""
    return column(waves, name) > 0.5 * column(waves, "vdd")


def steady_level(waves, name):
    """The one logic level a signal holds over the whole record."""
    high = logic_high(waves, name)
    if high.all():
        return 1
    if not high.any():
        return 0
    raise MeasurementError(f"{name} changes within the record")


def chosen_band(waves):
    return 4 * steady_level(waves, "b2") + 2 * steady_level(waves, "b1") + steady_level(waves, "b0")


# ---- frequencies ---------------------------------------------------------------

def seconds(nanoseconds):
    """A time printed in ns as the double that its printed value in s reads as.

    Dividing by 1e9 rounds once, to the same double as ngspice's last time point; multiplying
    by 1e-9 can land one unit above it (2050 ns), outside the run."""
    return nanoseconds / 1e9


def end_frequency(waves, stop, vtune=None):
    """Output frequency over the last WINDOW_S before stop, with vtune checked where given."""
    time = column(waves, "time")
    if vtune is not None:
        t_level, level = window(time, column(waves, "vtune"), stop - WINDOW_S, stop)
        if abs(average(t_level, level) - vtune) > VTUNE_TOLERANCE_V:
            raise MeasurementError(f"vtune before {stop * 1e9:.1f} ns is not {vtune} V")
    t_out, vout = window(time, column(waves, "vout"), stop - WINDOW_S, stop)
    return frequency(t_out, vout, MIN_CYCLES)


def search_figures(waves, settings):
    """Chosen band, its frequencies and the margin; a failing margin when the search never ended."""
    target_hz = settings["afc_target_mhz"] * 1e6
    done = logic_high(waves, "done")
    busy = logic_high(waves, "busy")
    if not done.all() or busy.any():
        return {"afc_done": 0, "afc_margin_mhz": -settings["afc_target_mhz"]}

    figures = {"afc_done": 1, "afc_band": chosen_band(waves),
               "afc_range_error": steady_level(waves, "error")}
    f_top = end_frequency(waves, seconds(settings["afc_t_top_ns"]), vtune=0.2)
    f_bottom = end_frequency(waves, seconds(settings["afc_t_stop_ns"]), vtune=1.0)
    figures.update({"afc_f_vt020_ghz": f_top / 1e9, "afc_f_vt100_ghz": f_bottom / 1e9,
                    "afc_margin_mhz": min(f_top - target_hz, target_hz - f_bottom) / 1e6})
    return figures
