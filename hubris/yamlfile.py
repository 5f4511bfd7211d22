"""Reading the project's YAML files, with each module's own error."""

from pathlib import Path

import yaml


def read(path, error):
    """The mapping in a YAML file, or error with the reason."""
    path = Path(path)
    try:
        tree = yaml.safe_load(path.read_text(encoding="utf-8"))
    except OSError as failure:
        raise error(f"{path}: cannot read ({failure.strerror or failure})") from None
    except yaml.YAMLError as failure:
        raise error(f"{path}: garbled YAML ({failure})") from None
    if not isinstance(tree, dict):
        raise error(f"{path}: not a mapping")
    return tree


def lookup(tree, dotted, path, error):
    """The value under a dotted key such as ota.bias.ibias_ua."""
    node = tree
    for key in dotted.split("."):
        if not isinstance(node, dict) or key not in node:
            raise error(f"{path}: missing key {dotted}")
        node = node[key]
    return node
