"""Test session set-up"""

import os

from knage.kit import KIT_NAME

# Set the kit as the build does, because the machine's default kit is another one
os.environ["PDK"] = KIT_NAME
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
