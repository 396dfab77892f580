#!/usr/bin/env python3
import draw


def build(path):
    return draw.assemble("shrike_amp", "shrike_core", "shrike_bias", path)


def main():
    draw.main(build, "assemble shrike_amp from its drawn leaves", "layout/shrike_amp.py")


if __name__ == "__main__":
    main()
