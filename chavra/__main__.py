import sys

from chavra.cli import main

sys.exit(main())
