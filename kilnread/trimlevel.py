"""trimlevel bench: trim search on one mismatch sample, error of the trimmed dark level."""

from . import trim
from .channel import TransistorChannel


def main():
    channel = TransistorChannel()
    result = trim.trim(channel)
    print(f"error_lsb = {result.error_lsb:.4f}")
    print(f"dark_level_mv = {result.dark_level * 1e3:.4f}")
    print(f"target_mv = {result.target * 1e3:.4f}")
    print(f"rtrim_code = {result.rtrim}")
    print(f"otrim_code = {result.otrim}")


if __name__ == "__main__":
    main()
