# ------------------------------------------------------------
# test_rules.py   known-answer and failure tests of rules.py
# ------------------------------------------------------------
# usage: python3 tests/rules/test_rules.py   (from the project's root)

import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "cases"))
import rules_cases

BUILD = "build/rules"
SCRIPT = [sys.executable, "layout/rules.py"]
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

passed = 0
failed = 0


def run(arguments):
    return subprocess.run(SCRIPT + arguments, capture_output=True, text=True)


def figure(text, name):
    found = re.findall(rf"^{name} = (\d+)$", text, re.MULTILINE)
    return int(found[0]) if len(found) == 1 else None


def record(ok, label):
    global passed, failed
    if ok:
        passed += 1
    else:
        failed += 1
        print(f"FAIL {label}")


os.makedirs(BUILD, exist_ok=True)

# known answers
for name, boxes, lu_b, wide in rules_cases.CASES:
    path = os.path.join(BUILD, name + ".gds")
    rules_cases.write(path, boxes)
    result = run([path])
    got = (figure(result.stdout, "lu_b_violations"), figure(result.stdout, "wide_space_violations"))
    record(result.returncode == 0 and got == (lu_b, wide),
           f"{name}: exit {result.returncode}, counts {got}, {(lu_b, wide)} wanted")

# inputs that must fail
garbled = os.path.join(BUILD, "garbled.gds")
with open(garbled, "w") as file:
    file.write("not a layout\n")

no_topmetal2 = os.path.join(BUILD, "no_topmetal2.lyp")
with open(LYP) as file:
    text = file.read()
text = re.sub(r"<name>TopMetal2\.drawing</name>", "<name>TopMetal2.renamed</name>", text)
with open(no_topmetal2, "w") as file:
    file.write(text)

good = os.path.join(BUILD, rules_cases.CASES[0][0] + ".gds")
for label, arguments in [
        ("missing layout", [os.path.join(BUILD, "no_such_layout.gds")]),
        ("garbled layout", [garbled]),
        ("layer missing from the layer properties", [good, "--lyp", no_topmetal2]),
        ("missing layer properties", [good, "--lyp", os.path.join(BUILD, "no_such.lyp")])]:
    result = run(arguments)
    record(result.returncode != 0 and "violations =" not in result.stdout,
           f"{label}: exit {result.returncode}")

print(f"rules tests: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
