import tomllib
from pathlib import Path

PARAMS_DIR = Path(__file__).parent / "params"


class ParameterError(ValueError):
    pass


def read(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ParameterError(f"parameter file {path} does not exist") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"parameter file {path} is not valid TOML: {error}") from None
    if "kit" not in data:
        raise ParameterError(f"parameter file {path} names no kit")
    return data


def section(data, name, fields, source="parameters"):
    """The table `name` of a parameter file, with exactly the given fields, as numbers."""
    if name not in data or not isinstance(data[name], dict):
        raise ParameterError(f"{source} have no [{name}] table")
    table = data[name]
    missing = [field for field in fields if field not in table]
    if missing:
        raise ParameterError(f"[{name}] lacks {', '.join(missing)}")
    unknown = [field for field in table if field not in fields]
    if unknown:
        raise ParameterError(f"[{name}] has unknown parameters {', '.join(unknown)}")
    values = {}
    for field, kind in fields.items():
        value = table[field]
        if kind is str:
            if not isinstance(value, str):
                raise ParameterError(f"{name}.{field} must be a string, not {value!r}")
        elif isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name}.{field} must be a number, not {value!r}")
        elif kind is int and value != int(value):
            raise ParameterError(f"{name}.{field} must be a whole number, not {value!r}")
        values[field] = kind(value)
    return values


def build(data, table, fields, kind, check, kit):
    """The checked parameters of one primitive from the table `table` of a parameter file."""
    values = kind(**section(data, table, fields))
    check(values, kit)
    return values
