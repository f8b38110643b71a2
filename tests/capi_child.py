# ------------------------------------------------------------------------------
# capi_child.py : one C API call with an argument left out
# ------------------------------------------------------------------------------
import ctypes
import json
import sys

from sw import livqs

FUNCTIONS = ("bringup", "change_frequency", "reset_enable", "coarse_load", "wait_lock",
             "standby_enter", "standby_exit", "read_codes", "fpc_pair")
MISSING = ("nothing", "result", "platform", "read", "write", "wait", "rows", "retune",
           "live", "published", "outputs", "fpc_even", "fpc_odd", "from_table")


def fake_platform(accesses):
    """Hooks that count accesses and answer 0, for calls refused before any."""
    def read(context, offset):
        accesses.append(("read", offset))
        return 0

    def write(context, offset, value):
        accesses.append(("write", offset))

    def wait(context, cycles):
        accesses.append(("wait", cycles))

    return livqs.PlatformHooks(livqs.READ(read), livqs.WRITE(write), livqs.WAIT(wait), None), None


def model_platform(accesses):
    from model.analog import Analog

    platform = livqs.ModelPlatform(Analog.from_json(livqs.ROOT / "model" / "tt_table.json"), 533)
    counted = platform.read

    def read(offset):
        accesses.append(("read", offset))
        return counted(offset)
    platform.hooks.read = livqs.READ(platform._guard(read))
    return platform.hooks, platform


def call(library, function, missing, model):
    accesses = []
    hooks, platform = (model_platform if model else fake_platform)(accesses)
    if missing in ("read", "write", "wait"):
        setattr(hooks, missing, type(getattr(hooks, missing))())
    result = livqs.Result()
    rows = (livqs.FpcRow * 1)(livqs.FpcRow(2, 500, 540, 19, 21))

    lib = library.lib
    hooks_arg = None if missing == "platform" else ctypes.byref(hooks)
    result_arg = None if missing == "result" else ctypes.byref(result)
    rows_arg, count = (None, 3) if missing == "rows" else (rows, 1)

    if function == "bringup":
        status = lib.livqs_bringup(hooks_arg, 533, rows_arg, count, result_arg)
    elif function == "change_frequency":
        if missing == "retune":
            retune = livqs.RETUNE()
        elif platform is not None:
            retune = platform.retune_hook
        else:
            retune = livqs.RETUNE(lambda context, mhz: accesses.append(("retune", mhz)))
        status = lib.livqs_change_frequency(hooks_arg, 533, retune, rows_arg, count, result_arg)
    elif function == "wait_lock":
        status = lib.livqs_wait_lock(hooks_arg, 64, result_arg)
    elif function == "read_codes":
        live, published = livqs.Codes(), livqs.Codes()
        status = lib.livqs_read_codes(
            hooks_arg, None if missing in ("live", "outputs") else ctypes.byref(live),
            None if missing in ("published", "outputs") else ctypes.byref(published))
        result.live, result.published = live, published
    elif function == "fpc_pair":
        even, odd, found = ctypes.c_uint(), ctypes.c_uint(), ctypes.c_int(-1)
        status = lib.livqs_fpc_pair(
            rows_arg, count, 2, 520, None if missing == "fpc_even" else ctypes.byref(even),
            None if missing == "fpc_odd" else ctypes.byref(odd),
            None if missing == "from_table" else ctypes.byref(found))
        result.fpc_even, result.fpc_odd = even.value, odd.value
    else:
        status = getattr(lib, "livqs_" + function)(hooks_arg, result_arg)

    if platform is not None:
        platform.check()
    return {"status": library.status_name(status), "result": result.name,
            "message": result.text, "accesses": len(accesses),
            "live": result.live.pair(), "published": result.published.pair(),
            "fpc": [result.fpc_even, result.fpc_odd]}


def main(arguments):
    if len(arguments) != 4 or arguments[1] not in FUNCTIONS or arguments[2] not in MISSING \
            or arguments[3] not in ("fake", "model"):
        print("usage: capi_child.py LIBRARY FUNCTION MISSING fake|model", file=sys.stderr)
        return 2
    library = livqs.Library(arguments[0])
    print(json.dumps(call(library, arguments[1], arguments[2], arguments[3] == "model")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
