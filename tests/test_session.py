"""Kit of the test session"""

import os

from knage.kit import KIT_NAME, find_kit


def test_session_uses_the_build_kit():
    print(f"PDK={os.environ.get('PDK')} PDK_ROOT={os.environ.get('PDK_ROOT')}")
    assert os.environ["PDK"] == KIT_NAME
    kit = find_kit()
    assert kit.name == KIT_NAME and kit.io_spice.is_file()
