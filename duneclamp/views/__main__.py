import sys

from duneclamp.views import main

sys.exit(main())
