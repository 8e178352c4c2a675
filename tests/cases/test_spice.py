# ----------------------------------------------------------------------------
# test_spice.py    deck runner's links to the co-simulation image
# ----------------------------------------------------------------------------
import os

import pytest

from osc import spice


def test_cosim_image_linked_by_lowercase_name(tmp_path):
    image = tmp_path / "Logic" / "osc_sar.vvp"
    image.parent.mkdir()
    image.write_text("image")
    folder = tmp_path / "run"
    folder.mkdir()
    text = f'.model logic d_cosim simulation="ivlng"\n+ sim_args=["{image}"]  delay=50p\n'

    linked = spice.link_cosim(text, str(folder))

    assert 'sim_args=["./cosim_0.vvp"]' in linked
    assert os.path.realpath(folder / "cosim_0.vvp") == os.path.realpath(image)


def test_missing_cosim_image_fails(tmp_path):
    text = f'+ sim_args=["{tmp_path}/none.vvp"]\n'
    with pytest.raises(spice.SpiceError):
        spice.link_cosim(text, str(tmp_path))
