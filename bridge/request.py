import json
import sys

JSON_TYPES = {
    bool: "boolean",
    int: "integer",
    float: "number",
    str: "string",
    list: "array",
    dict: "object",
    type(None): "null",
}


class RequestError(Exception):
    pass


def describe(value):
    name = JSON_TYPES.get(type(value), type(value).__name__)
    if isinstance(value, (list, dict)):
        return name
    return f"{name} {json.dumps(value)}"


def reject_duplicates(pairs):
    result = {}
    for key, value in pairs:
        if key in result:
            raise RequestError(f"duplicate key {key!r}")
        result[key] = value
    return result


def check_keys(item, keys, where):
    if not isinstance(item, dict):
        raise RequestError(f"{where}: expected an object, got {describe(item)}")
    for key in item:
        if key not in keys:
            raise RequestError(f"unknown key {key!r} in {where}")
    for key in keys:
        if key not in item:
            raise RequestError(f"missing key {key!r} in {where}")


def check_integer(value, where, low, high):
    # compare the type exactly because bool is a subclass of int
    if type(value) is not int:
        raise RequestError(f"{where}: expected an integer, got {describe(value)}")
    if not low <= value <= high:
        raise RequestError(f"{where}: {value} is outside {low} to {high}")
    return value


def load(data):
    """The JSON of a request, refusing repeated keys."""
    try:
        return json.loads(data, object_pairs_hook=reject_duplicates)
    except RequestError as error:
        raise RequestError(f"request has {error}") from None
    except (ValueError, RecursionError) as error:
        raise RequestError(f"request is not JSON: {error}") from None


def serve(script, handle, argv=None, data=None, indent=None):
    """Runs a bridge script: reads the request from standard input, prints the reply as JSON,
    and gives a refused request as one line on standard error with exit status 1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv:
            raise RequestError("takes no arguments; the request is read from standard input")
        if data is None:
            data = sys.stdin.buffer.read()
        reply = handle(data)
    except RequestError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1

    print(json.dumps(reply, indent=indent))
    return 0
