import argparse
import os


def write_cases(cases, truncated_from):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    folder = parser.parse_args().folder
    os.makedirs(folder, exist_ok=True)

    for drawing in cases():
        drawing.write(folder)

    # A GDS cut short inside its records
    with open(os.path.join(folder, truncated_from + ".gds"), "rb") as stream:
        whole = stream.read()
    with open(os.path.join(folder, "truncated.gds"), "wb") as stream:
        stream.write(whole[: len(whole) // 2])
