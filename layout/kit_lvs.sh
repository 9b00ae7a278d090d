#!/bin/sh
# Kit LVS of the OTA core
set -eu
cd "$(dirname "$0")/.."
out=build/kit_lvs
rm -rf "$out"
mkdir -p "$out"

# flatten the schematic, because the kit's deck reads no nested subcircuit parameters
echo "kit_lvs: flattening spice/ota_core.spice into $out/ota_core.cdl"
python3 - "$out/ota_core.cdl" <<'EOF'
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def number(text):
    found = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text.lower())
    return float(found[1]) * SCALE.get(found[2], 1)


def value(text, scope):
    if text.startswith("{"):
        words = re.sub(r"(?<![\w.])[a-z_]\w*", lambda word: repr(scope[word[0]]), text.strip("{}").lower())
        return eval(re.sub(r"(?<![\w.])([0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])\b", lambda m: repr(number(m[0])), words))
    return number(text)


def cards(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        if line.lower().startswith(".include"):
            yield from cards(path.parent / line.split()[1])
        else:
            yield line.split()


subcircuits, stack = {}, []
for words in cards(Path("spice/ota_core.spice")):
    if words[0].lower() == ".subckt":
        ports = [word for word in words[2:] if "=" not in word]
        defaults = dict(word.lower().split("=") for word in words[2:] if "=" in word)
        stack.append(subcircuits.setdefault(words[1].lower(), (ports, defaults, [])))
    elif words[0].lower() == ".ends":
        stack.pop()
    elif stack:
        stack[-1][2].append(words)

lines = []


def flatten(name, nets, prefix, given):
    ports, defaults, elements = subcircuits[name]
    scope = {key: value(text, {}) for key, text in defaults.items()} | given
    local = dict(zip(ports, nets))
    for words in elements:
        nodes = [word for word in words[1:] if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
        model, nodes = nodes[-1].lower(), [local.get(node, f"{prefix}{node}".lower()) for node in nodes[:-1]]
        if model in subcircuits:
            flatten(model, nodes, f"{prefix}{words[0].lower()}_", {key: value(text, scope) for key, text in params.items()})
            continue
        letter = "R" if model == "rhigh" else "M"
        sizes = " ".join(f"{key}={value(params[key], scope):.6g}" for key in ("w", "l") if key in params)
        lines.append(f"{letter}{prefix}{words[0].lower()} {' '.join(nodes)} {model} {sizes}")


top = subcircuits["ota_core"][0]
flatten("ota_core", top, "", {})
Path(sys.argv[1]).write_text(f".subckt ota_core {' '.join(top)}\n" + "\n".join(lines) + "\n.ends ota_core\n")
print(f"kit_lvs: {len(lines)} devices")
EOF

# run the kit's deck
echo "kit_lvs: running the kit's KLayout LVS deck"
"${PYTHON_EXE:-python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
  --layout=build/gds/ota_core.gds --netlist="$out/ota_core.cdl" --topcell=ota_core \
  --run_dir="$out" --run_mode=deep >"$out/run.log" 2>&1 || true
tail -n 20 "$out/run.log"

# judge by the deck's own message, because run_lvs.py exits 0 on a mismatch too
if grep -q "Congratulations! Netlists match" "$out"/*.log; then
  echo "kit_lvs: match"
else
  echo "kit_lvs: mismatch or error; see $out" >&2
  exit 1
fi
