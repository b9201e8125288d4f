import sys

from .schmitt import main

sys.exit(main())
