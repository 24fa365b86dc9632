"""trimlevel bench: trim search on one mismatch sample, then a dark conversion at the codes it found."""

from kilnread import trim
from kilnread.channel import TransistorChannel


def main():
    channel = TransistorChannel()
    result = trim.trim(channel)
    error = trim.judged_error(channel, result)
    channel.close()
    print(f"error_lsb = {error:.4f}")
    print(f"search_error_lsb = {result.error_lsb:.4f}")
    print(f"first_position_counts = {result.first_position:.3f}")
    print(f"first_otrim_code = {result.first_otrim}")
    print(f"rtrim_code = {result.rtrim}")
    print(f"otrim_code = {result.otrim}")


if __name__ == "__main__":
    main()
