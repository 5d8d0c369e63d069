import sys

from ardent_sizer.cli import main

sys.exit(main())
