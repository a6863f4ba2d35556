# Installed package check

import argparse
import sys
from pathlib import Path

CHECKOUT = Path(__file__).resolve().parent.parent / "tutbrick"


def found():
    """Import tutbrick and klayout.db as a script run from elsewhere would, and say what came."""
    result = {"error": None, "file": None, "path": [], "klayout": None}

    # import the package
    try:
        import tutbrick
    except Exception as error:
        result["error"] = f"{type(error).__name__}: {error}"
    else:
        result["file"] = getattr(tutbrick, "__file__", None)
        result["path"] = [str(entry) for entry in getattr(tutbrick, "__path__", [])]

    # import the dependency
    try:
        import klayout.db
    except Exception as error:
        result["klayout"] = f"{type(error).__name__}: {error}"
    return result


def verdict(result, checkout=CHECKOUT):
    """Return whether make setup installs the package, and the lines it prints."""
    checkout = Path(checkout).resolve()

    # describe what was found
    if result["error"]:
        seen = f"tutbrick does not import ({result['error']})"
        reason = "no tutbrick imports"
    elif result["file"] is None:
        seen = "tutbrick is a namespace package over " + ", ".join(result["path"])
        reason = "a namespace package can mix the modules of several trees"
    elif Path(result["file"]).resolve().parent != checkout:
        seen = f"tutbrick comes from {Path(result['file']).resolve().parent}"
        reason = f"that is not this checkout's {checkout}"
    else:
        seen = f"tutbrick comes from this checkout, {checkout}"
        reason = None

    # add the dependency
    if result["klayout"]:
        seen += f"; klayout.db does not import ({result['klayout']})"
        reason = "klayout is missing" if reason is None else reason + ", and klayout is missing"

    lines = [f"setup: {seen}"]
    if reason is not None:
        lines.append(f"setup: installing tutbrick, since {reason}")
    return reason is not None, "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that python imports tutbrick from this checkout.")
    parser.add_argument("--after-install", action="store_true",
                        help="check again after the install, and fail when it did not help")
    args = parser.parse_args(argv)

    install, message = verdict(found())

    # report after an install that did not help
    if install and args.after_install:
        print(message.splitlines()[0])
        print("setup: the install did not help; look for another tutbrick on PYTHONPATH")
        return 1

    print(message)
    return 1 if install else 0


if __name__ == "__main__":
    sys.exit(main())
