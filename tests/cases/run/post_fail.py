"""Post script that gives up."""

import sys

print("divider_ratio = 0.5")
sys.exit("post: the log has no usable ratio")
