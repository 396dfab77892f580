#!/usr/bin/env python3
import draw


def build(path):
    return draw.assemble("shrike_amp_ab", "shrike_core_ab", "shrike_bias", path)


def main():
    draw.main(build, "assemble shrike_amp_ab from its drawn leaves", "layout/shrike_amp_ab.py")


if __name__ == "__main__":
    main()
