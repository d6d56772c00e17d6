"""Draws each distinct device of the schematics with the kit's Magic generators."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from clsense.spice import read_subcircuit

GENERATOR_PARAMETERS = "nf 1 m 1 guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0"


def device_name(model, width, length):
    return f"{model}_w{width:.3f}_l{length:.3f}".replace(".", "p")


def distinct_devices(schematics):
    devices = {}
    for path in schematics:
        for device in read_subcircuit(path).devices.values():
            name = device_name(device.model, device.width, device.length)
            devices[name] = (device.model, device.width, device.length)
    return dict(sorted(devices.items()))


def magic_script(devices, out_dir):
    lines = [
        "proc draw_device {model name parameters} {",
        "    set merged [dict merge [sg13g2::${model}_defaults] $parameters]",
        "    set merged [sg13g2::${model}_check $merged]",
        "    load $name -silent",
        "    box values 0 0 0 0",
        "    sg13g2::${model}_draw $merged",
        "    gds write [file join $::out_dir $name.gds]",
        "}",
        f"set out_dir {{{out_dir}}}",
    ]
    for name, (model, width, length) in devices.items():
        lines.append(f"draw_device {model} {name} {{w {width} l {length} {GENERATOR_PARAMETERS}}}")
    lines.append("quit -noprompt")
    return "\n".join(lines) + "\n"


def run_magic(script_path, log_path):
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise SystemExit(f"clsense.devices: no Magic start-up file at {rcfile}")
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script_path)],
            stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            cwd=script_path.parent, timeout=300)
    if result.returncode != 0:
        raise SystemExit(f"clsense.devices: Magic exited with {result.returncode}, see {log_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clsense.devices")
    parser.add_argument("--out", default="build/devices")
    parser.add_argument("schematics", nargs="+")
    args = parser.parse_args(argv)

    out_dir = Path(args.out).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    devices = distinct_devices(args.schematics)
    for name in devices:
        (out_dir / f"{name}.gds").unlink(missing_ok=True)
    script = out_dir / "devices.tcl"
    script.write_text(magic_script(devices, out_dir))
    run_magic(script, out_dir / "magic.log")

    missing = [name for name in devices if not (out_dir / f"{name}.gds").is_file()]
    if missing:
        raise SystemExit(f"clsense.devices: Magic wrote no GDS for {', '.join(missing)}")
    print(f"clsense.devices: {len(devices)} devices in {out_dir}")


if __name__ == "__main__":
    sys.exit(main())
