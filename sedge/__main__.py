import argparse
import sys

from sedge import activity, bench, build, characterize, enumerate as enumeration, liberty, logic, platform, rules, template, verilog

COMMANDS = {
    "rules": rules.main,
    "template": template.main,
    "build": build.main,
    "bench": bench.main,
    "check": logic.main,
    "activity": activity.main,
    "enumerate": enumeration.main,
    "lef": build.lef_main,
    "characterize": characterize.main,
    "liberty": liberty.main,
    "verilog": verilog.main,
    "platform": platform.main,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sedge")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("arguments", nargs=argparse.REMAINDER, help="options of the command")
    options = parser.parse_args(argv)
    return COMMANDS[options.command](options.arguments)


if __name__ == "__main__":
    sys.exit(main())
