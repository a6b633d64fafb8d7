"""Sampler offset record against run folders with known figures"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import sampler_offset  # noqa: E402


def make_run(build, corner, posts, netlist="schematic"):
    """A signoff sim folder with one sample a post log; None leaves the post log out."""
    folder = build / f"{corner}_{len(posts)}"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        f"row,where,value,unit,netlist\nsampler_offset_sigma,\"{corner}, sigma\",1.0,ps,{netlist}\n")
    for number, post in enumerate(posts, 1):
        sample = folder / "spec" / "sampler_offset" / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "run.sp").write_text(f"* run at {corner}\n.option seed={number} \n")
        (sample / "run.log").write_text("Error: timestep too small\n" if post is None else "")
        if post is not None:
            (sample / "post.log").write_text(f"reading the offset probes\n{post}\n")
    return folder


def test_mean_and_sigma_of_known_figures(tmp_path):
    print("recording three samples of known offset")
    make_run(tmp_path, "tt", ["offset_ps = 1.0", "offset_ps = 2.0", "offset_ps = -4.0"])
    run = sampler_offset.read_run(tmp_path, "tt", 3)
    assert run.figures == [1.0, 2.0, -4.0]
    cells = sampler_offset.summary(run)
    assert cells[:7] == ["tt", "3", "3", "-0.333", "3.215", "-4.000", "2.000"]


def test_failed_samples_are_recorded(tmp_path):
    print("recording a run with a failed bisection, a stopped simulation and a garbled figure")
    make_run(tmp_path, "ss", ["offset_ps = 1.5", "error: the probes do not bracket the balance point",
                              None, "offset_ps = fast"])
    run = sampler_offset.read_run(tmp_path, "ss", 4)
    assert run.figures == [1.5]
    reasons = [sample.reason for sample in run.samples]
    assert "bracket" in reasons[1]
    assert "did not run" in reasons[2] and "timestep" in reasons[2]
    assert "unparsed" in reasons[3]
    page = sampler_offset.render("abc1234", False, [run])
    assert "| 2 | 2 | failed |" in page
    assert "## Failed samples" in page
    assert sampler_offset.summary(run)[4] == "none"


def test_page_names_commit_netlist_and_repeats(tmp_path):
    figures = ["offset_ps = 0.5", "offset_ps = 1.5", "offset_ps = 2.5"]
    make_run(tmp_path, "tt", figures[:2])
    make_run(tmp_path, "tt", figures)
    runs = [sampler_offset.read_run(tmp_path, "tt", 2), sampler_offset.read_run(tmp_path, "tt", 3)]
    page = sampler_offset.render("abc1234", True, runs)
    assert "commit abc1234 (the working tree had uncommitted changes)" in page
    assert "schematic netlist" in page
    assert "2-sample run at tt therefore repeats the first 2 samples of the 3-sample run" in page
    assert "| 3 | 3 |  | 2.500 |" in page


def test_refuses_missing_samples_or_results(tmp_path):
    folder = make_run(tmp_path, "ff", ["offset_ps = 1.0", "offset_ps = 2.0"])
    with pytest.raises(sampler_offset.RecordError):
        sampler_offset.read_run(tmp_path, "ff", 3)
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(sampler_offset.RecordError):
        sampler_offset.read_run(tmp_path, "ff", 2)
    with pytest.raises(sampler_offset.RecordError):
        sampler_offset.read_run(tmp_path, "tt", 2)
    with pytest.raises(sampler_offset.RecordError):
        sampler_offset.parse_run("tt-30")


def test_a_sample_without_a_figure_fails_the_record(tmp_path):
    print("writing the page for a run with one failed sample")
    make_run(tmp_path, "ff", ["offset_ps = 1.0", None])
    output = tmp_path / "page.md"
    assert sampler_offset.main(["--build", str(tmp_path), "--output", str(output), "ff:2"]) == 1
    assert "## Failed samples" in output.read_text()
    make_run(tmp_path / "good", "ff", ["offset_ps = 1.0", "offset_ps = 2.0"])
    assert sampler_offset.main(["--build", str(tmp_path / "good"), "--output", str(output), "ff:2"]) == 0
