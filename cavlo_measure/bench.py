import sys

from .errors import MeasureError


def run(bench, main):
    # A bench whose measure fails prints no figure and exits non-zero, so the run fails
    try:
        main()
    except MeasureError as error:
        print(f"{bench}: measure failed: {error}", file=sys.stderr)
        sys.exit(1)
