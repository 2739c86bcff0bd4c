import sys

from stela.verify.handchecks.report import main

if __name__ == "__main__":
    sys.exit(main())
