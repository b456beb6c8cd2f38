import json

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
