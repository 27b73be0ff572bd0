from trenza import progress
from trenza.draw import paint_plan
from trenza.plan import plan_dcvsl
from trenza.topology import topology


def retarget(layout, template, fold=1, drive=None):
    """Draw a DCVSL cell again on another template from the devices, nets and pairs of its layout.

    Taps of the source are not carried over: the target template says where taps go, and t16 is tapless."""
    progress.say(f"{layout.name}: reading devices, nets and pairs")
    found = topology(layout)
    progress.say(f"{layout.name}: {len(found.devices)} devices, {len(found.pairs)} input pairs; planning for fold {fold}")
    plan = plan_dcvsl(found, template, fold, drive)
    progress.say(f"{plan.cell}: drawing {plan.sites} sites")
    return paint_plan(plan, found, template)
