# ----------------------------------------------------------------------------
# tomltext.py    TOML text of edited settings for the tests
# ----------------------------------------------------------------------------

import json


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{name} = {toml_value(item)}" for name, item in value.items()) + " }"
    return repr(value)


def toml_text(data):
    """Plain keys first, then each table, then each array of tables."""
    head, body = [], []
    for name, value in data.items():
        if isinstance(value, dict):
            body += [f"[{name}]", *(f"{key} = {toml_value(item)}" for key, item in value.items()), ""]
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for entry in value:
                body += [f"[[{name}]]", *(f"{key} = {toml_value(item)}" for key, item in entry.items()), ""]
        else:
            head.append(f"{name} = {toml_value(value)}")
    return "\n".join(head + [""] + body)
