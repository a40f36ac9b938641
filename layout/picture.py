# Layout picture

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="Draw a written GDS in the kit's colours, for the documents")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, nargs=2, default=(600, 600), metavar=("WIDTH", "HEIGHT"))
    arguments = parser.parse_args()
    if not Path(arguments.gds).is_file():
        print(f"picture.py: failed: {arguments.gds} is missing")
        return 1
    print(f"picture.py: wrote {kit.picture(arguments.gds, arguments.png, *arguments.size)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
