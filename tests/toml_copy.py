import re


def edited(tmp_path, source, changes):
    """A copy of a TOML file with values swapped by dotted key; None drops the key."""
    left = dict(changes)
    section = ""
    lines = []
    continued = False
    for line in source.read_text().splitlines():
        # Rest of a replaced array
        if continued:
            continued = "]" not in line
            continue
        header = re.fullmatch(r"\[(\w+)\]", line.strip())
        if header:
            section = header.group(1) + "."
        key = line.split("=")[0].strip() if "=" in line and not line.startswith("#") else None
        if key and section + key in left:
            value = left.pop(section + key)
            old = line.split("=", 1)[1]
            continued = old.strip().startswith("[") and "]" not in old
            if value is None:
                continue
            line = f"{key} = {value}"
        lines.append(line)
    assert not left, f"{source.name} has no {sorted(left)}"
    path = tmp_path / source.name
    path.write_text("\n".join(lines) + "\n")
    return path
